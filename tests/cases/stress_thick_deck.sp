Stress script test deck with thick-oxide switches

xrated top_r g_r en_r switch_pair
xgate top_g g_g en_g switch_pair
xdrain top_d g_d en_d switch_pair
xthin top_t g_t en_t switch_pair

.control
tran 1n 1n
.endc

.end
