# Amesar comparator layout

set root [file dirname [file dirname [file normalize [info script]]]]
set gds_path $root/build/layout/comparator.gds

# Device models and sizes (W and L in um)
set size {
    MNP     {nfet_01v8_lvt 3.5 0.5}
    MNN     {nfet_01v8_lvt 3.5 0.5}
    MPP     {pfet_01v8 3 0.5}
    MPN     {pfet_01v8 3 0.5}
    MTP     {pfet_01v8_hvt 2 0.15}
    MTN     {nfet_01v8 2 0.15}
    MRP     {pfet_01v8_hvt 3 0.15}
    MRN     {nfet_01v8 1 0.15}
    MOP     {nfet_01v8 0.42 0.15}
    MON     {nfet_01v8 0.42 0.15}
    MCP     {nfet_01v8 0.42 0.15}
    MCN     {nfet_01v8 0.42 0.15}
    MAP     {pfet_01v8 0.42 0.15}
    MAN     {pfet_01v8 0.42 0.15}
    MSP1    {nfet_01v8_lvt 1 0.15}
    MSP2    {nfet_01v8_lvt 1 0.15}
    MSN1    {nfet_01v8_lvt 1 0.15}
    MSN2    {nfet_01v8_lvt 1 0.15}
    MIP2    {pfet_01v8_hvt 1 0.15}
    MIN2    {nfet_01v8 0.5 0.15}
    XMT     {nfet_01v8 2 0.15}
    XM1     {nfet_01v8_lvt 2 0.15}
    XM2     {nfet_01v8_lvt 2 0.15}
    XM3     {nfet_01v8 1 0.15}
    XM4     {nfet_01v8 1 0.15}
    XM5     {pfet_01v8_hvt 1 0.15}
    XM6     {pfet_01v8_hvt 1 0.15}
    XM7     {pfet_01v8_hvt 0.42 0.15}
    XM8     {pfet_01v8_hvt 0.42 0.15}
    XM9     {pfet_01v8_hvt 0.42 0.15}
    XM10    {pfet_01v8_hvt 0.42 0.15}
    LOGICP  {pfet_01v8_hvt 0.42 0.15}
    LOGICN  {nfet_01v8 0.42 0.15}
    CLKP    {pfet_01v8_hvt 0.6 0.15}
    CLKN    {nfet_01v8 0.42 0.15}
    SHAREP  {pfet_01v8_hvt 0.42 0.15}
    SHAREN  {nfet_01v8 0.42 0.15}
    NORP    {pfet_01v8_hvt 0.42 0.15}
    NORN    {nfet_01v8 0.42 0.15}
    LCLKP   {pfet_01v8_hvt 1 0.15}
    LCLKN   {nfet_01v8 0.5 0.15}
    QUENCHP {pfet_01v8_hvt 1 0.15}
    QUENCHN {nfet_01v8 1 0.15}
}

# Poly resistors of the clock timing: snake segments, segment length, and the centre x. Both ends of an
# even snake lie at its bottom edge, which faces the clock rows.
set resistors {
    xrtap   {4 7 -5.555}
    xrdelay {12 7.5 2.605}
}

# MIM capacitors: size (a square's side, or width and length), centre of the top plate, and whether the
# cell is mirrored.
# The generator puts the top plate 0.73 um left of the cell origin and its own metal3 tab on the right,
# so the mirrored cells face the tab away from their neighbours.
set mims {
    CSP     {6.2 -13.6 -8.9 h}
    COP     {{3 2} -8.9 -3.1 h}
    CRES    {8.5 0 -4.6 h}
    CON     {{3 2} 8.9 -3.1 0}
    CSN     {6.2 13.6 -8.9 0}
}

# Rows from the bottom: type, rail net, tallest device, gate lanes, source and drain lanes.
# Lane 0 lies next to the devices, nets named together share a lane, and an empty entry leaves a lane
# free. A shield lane is tied to the rail.
set rows {
    fia_n   {n vss 2 {inp inn shield fia_clkb clkd share_gate} {{sn sp clkd} {shield bot} {fia_outp sharep sharen} fia_outn shield}}
    fia_p   {p vdda 2 {inp inn shield clkd fia_clkb} {{sp clkd} {shield top} {fia_outp sharep sharen} fia_outn shield vref}}
    arm_n   {n vss 2 {{fia_outp fia_outn} shield {} latp latn {} shield latch_clk} {{xn xp} tail {latn latp}}}
    arm_p   {p vdda 1 {latch_clk shield {} latp latn {} shield} {{xn xp} {latn latp}}}
    sr_n    {n vss 0.42 {{latn_inv latp_inv} {latn qb latp} q {set_n reset_n}} {{latn_inv set_n q done_n qb reset_n latp_inv} {nq nqb}}}
    sr_p    {p vdda 0.42 {{latn_inv latp_inv} {latn qb latp} q {set_n reset_n}} {{latn_inv set_n q done_n qb reset_n latp_inv}}}
    clock_n {n vss 1 {clk {tap share_b delay done_n latch_en latch_clk_b} clkb} {{clkb share_b latch_clk} {latch_en latch_clk_b} share_gate fia_clkb}}
    clock_p {p vdda 1 {clk {tap share_b delay done_n latch_en latch_clk_b} clkb} {{clkb share_b latch_clk} {latch_en latch_clk_b} share_gate fia_clkb}}
}

# Shield spans and the places where each row ties its shields to the rail. A trim (x, bottom and top
# above the row's base) is a short rail strap that gives the inner output columns of the ABBA pair the
# same rail coupling as the outer ones get from the dummies.
set shields {
    fia_n {g 4.6 s 6.8 ties {-4.345 4.345} trim {0 1.3 4.56}}
    fia_p {g 4.6 s 6.8 ties {-4.345 4.345} trim {0 1.1 4.56}}
    arm_n {g 4.8 ties {-3.4 3.4}}
    arm_p {g 4.8 ties {0}}
}

# Devices: row, instance, size, share of the width, centre x, then gate, left and right nets
set devices {
    fia_n MSP2  MSP2 1 -7.8 share_gate sharep midp
    fia_n MSP1  MSP1 1 -6.5 clkd midp fia_outp
    fia_n MOP   MOP 1 -5.2 fia_clkb vss fia_outp
    fia_n DN1   MNP 2 -3.95 vss vss vss
    fia_n MNPa  MNP 2 -2.37 inp fia_outn sn
    fia_n MNNa  MNN 2 -0.79 inn sn fia_outp
    fia_n MNNb  MNN 2 0.79 inn fia_outp sn
    fia_n MNPb  MNP 2 2.37 inp sn fia_outn
    fia_n DN2   MNP 2 3.95 vss vss vss
    fia_n MON   MON 1 5.2 fia_clkb fia_outn vss
    fia_n MSN1  MSN1 1 6.5 clkd fia_outn midn
    fia_n MSN2  MSN2 1 7.8 share_gate midn sharen
    fia_n MCN   MCN 1 10.8 fia_clkb sn vss
    fia_n MTN   MTN 1 12.1 clkd sn bot
    fia_n MRN   MRN 1 13.4 fia_clkb bot vss
    fia_n MCP   MCP 1 14.7 fia_clkb vss sp
    fia_n MIN2  MIN2 1 16.0 fia_clkb vss clkd

    fia_p MAP   MAP 1 -7.8 clkd sharep vref
    fia_p DP1   MPP 2 -3.95 vdda vdda vdda
    fia_p MPPa  MPP 2 -2.37 inp fia_outn sp
    fia_p MPNa  MPN 2 -0.79 inn sp fia_outp
    fia_p MPNb  MPN 2 0.79 inn fia_outp sp
    fia_p MPPb  MPP 2 2.37 inp sp fia_outn
    fia_p DP2   MPP 2 3.95 vdda vdda vdda
    fia_p MAN   MAN 1 7.8 clkd vref sharen
    fia_p MTP   MTP 1 10.8 fia_clkb sp top
    fia_p MRPa  MRP 2 12.1 clkd top vdda
    fia_p MRPb  MRP 2 13.4 clkd vdda top
    fia_p MIP2  MIP2 1 16.0 fia_clkb vdda clkd

    arm_n XM3   XM3 1 -2.6 latp latn xn
    arm_n XM1   XM1 1 -1.3 fia_outp xn tail
    arm_n XMT   XMT 1 0 latch_clk tail vss
    arm_n XM2   XM2 1 1.3 fia_outn tail xp
    arm_n XM4   XM4 1 2.6 latn xp latp

    arm_p XM9   XM9 1 -3.9 latch_clk vdda xn
    arm_p XM7   XM7 1 -2.6 latch_clk vdda latn
    arm_p XM5   XM5 1 -1.3 latp latn vdda
    arm_p XM6   XM6 1 1.3 latn vdda latp
    arm_p XM8   XM8 1 2.6 latch_clk latp vdda
    arm_p XM10  XM10 1 3.9 latch_clk xp vdda

    sr_n XM24   LOGICN 1 -7.8 latn latn_inv vss
    sr_n XM26   LOGICN 1 -6.0 latn_inv set_n vss
    sr_n XM13   LOGICN 1 -3.9 set_n q nq
    sr_n XM14   LOGICN 1 -2.6 qb nq vss
    sr_n XM21   LOGICN 1 -0.65 latn_inv vss done_n
    sr_n XM22   LOGICN 1 0.65 latp_inv done_n vss
    sr_n XM18   LOGICN 1 2.6 q vss nqb
    sr_n XM17   LOGICN 1 3.9 reset_n nqb qb
    sr_n XM30   LOGICN 1 6.0 latp_inv vss reset_n
    sr_n XM28   LOGICN 1 7.8 latp vss latp_inv

    sr_p XM23   LOGICP 1 -7.8 latn latn_inv vdda
    sr_p XM25   LOGICP 1 -6.0 latn_inv set_n vdda
    sr_p XM11   LOGICP 1 -3.9 set_n q vdda
    sr_p XM12   LOGICP 1 -2.6 qb vdda q
    sr_p XM19   LOGICP 1 -0.65 latn_inv vdda nd
    sr_p XM20   LOGICP 1 0.65 latp_inv nd done_n
    sr_p XM16   LOGICP 1 2.6 q qb vdda
    sr_p XM15   LOGICP 1 3.9 reset_n vdda qb
    sr_p XM29   LOGICP 1 6.0 latp_inv vdda reset_n
    sr_p XM27   LOGICP 1 7.8 latp vdda latp_inv

    clock_n xclk_n        CLKN 1 -7.4 clk vss clkb
    clock_n xshare_b_n    SHAREN 1 -6.1 tap vss share_b
    clock_n xshare_n      SHAREN 1 -4.8 share_b vss share_gate
    clock_n xlatch_en_n1  NORN 1 -3.2 clkb vss latch_en
    clock_n xlatch_en_n2  NORN 1 -1.9 delay latch_en vss
    clock_n xquench_n1    QUENCHN 1 1.0 clk fia_clkb quench
    clock_n xquench_n2    QUENCHN 1 2.3 done_n quench vss
    clock_n xlatch_clk_b_n SHAREN 1 3.6 latch_en vss latch_clk_b
    clock_n xlatch_clk_n  LCLKN 1 4.9 latch_clk_b vss latch_clk

    clock_p xclk_p        CLKP 1 -7.4 clk vdda clkb
    clock_p xshare_b_p    SHAREP 1 -6.1 tap vdda share_b
    clock_p xshare_p      SHAREP 1 -4.8 share_b vdda share_gate
    clock_p xlatch_en_p1  NORP 1 -3.2 clkb vdda latch_en_mid
    clock_p xlatch_en_p2  NORP 1 -1.9 delay latch_en_mid latch_en
    clock_p xquench_p1    QUENCHP 1 1.0 clk vdda fia_clkb
    clock_p xquench_p2    QUENCHP 1 2.3 done_n fia_clkb vdda
    clock_p xlatch_clk_b_p SHAREP 1 3.6 latch_en vdda latch_clk_b
    clock_p xlatch_clk_p  LCLKP 1 4.9 latch_clk_b vdda latch_clk
}

# PMOS in their own n-well, tied through a tap on their source column: row, instance, well net.
# MAP and MAN have their source on vref, so their well follows vref whichever supply rises first.
set islands {
    fia_p MAP vref
    fia_p MAN vref
}
set island_reach 0.8
set well_spacing 1.3

# Nets joined by a short metal1 strap above their devices instead of a lane
set straps {fia_n midp fia_n midn sr_p nd clock_n quench clock_p latch_en_mid}

# Lanes made symmetric about x = 0 out to the core's edge, so that a lane crossing a twin riser also
# crosses its mirror image
set core_edge 10.5
set symmetric {
    fia_n.g {fia_clkb clkd share_gate}
    fia_n.s {sn}
    fia_p.g {clkd fia_clkb}
    fia_p.s {sp vref}
    arm_n.g {latch_clk}
    arm_p.g {latch_clk}
}

# Twins on separate lanes: both get the union of their spans, and the nearer twin's stubs run on
# to the farther lane so that both carry the same metal1. The latch's cross-coupled gates need
# neither, because their lanes are mirror images between equal neighbours.
set matched {
    fia_n.s {fia_outp fia_outn}
    fia_p.s {fia_outp fia_outn}
    fia_n.g {inp inn}
    fia_p.g {inp inn}
}

# Risers on metal3: net, x, and the channels whose lane of that net they join
set risers {
    fia_outp  -6.4  {0.5 fia_n.s fia_p.s arm_n.g}
    fia_outn  6.4   {0.5 fia_n.s fia_p.s arm_n.g}
    inp       -1.6  {fia_n.g fia_p.g}
    inn       1.6   {fia_n.g fia_p.g}
    sharep    -8.02 {1.2 fia_n.s fia_p.s}
    sharen    8.02  {1.2 fia_n.s fia_p.s}
    top       15.45 {2.1 fia_p.s}
    bot       12.75 {2.8 fia_n.s}
    sp        14.5  {fia_n.s fia_p.s}
    clkd      16.22 {fia_n.s fia_n.g fia_p.g fia_p.s}
    fia_clkb  17.52 {fia_n.g fia_p.g clock_n.s clock_p.s}
    share_gate 18.82 {fia_n.g clock_n.s clock_p.s}
    xn        -3.2  {arm_n.s arm_p.s}
    xp        3.2   {arm_n.s arm_p.s}
    latn      -4.5  {arm_n.s arm_n.g arm_p.g arm_p.s sr_n.g sr_p.g}
    latp      4.5   {arm_n.s arm_n.g arm_p.g arm_p.s sr_n.g sr_p.g}
    latch_clk 0     {arm_n.g arm_p.g clock_n.s clock_p.s}
    latn_inv  -6.9  {sr_n.g sr_n.s sr_p.g sr_p.s}
    set_n     -5.3  {sr_n.g sr_n.s sr_p.g sr_p.s}
    q         -3.25 {sr_n.g sr_n.s sr_p.g sr_p.s}
    done_n    1.3   {sr_n.s sr_p.s clock_n.g clock_p.g}
    qb        3.25  {sr_n.g sr_n.s sr_p.g sr_p.s}
    reset_n   5.3   {sr_n.g sr_n.s sr_p.g sr_p.s}
    latp_inv  6.9   {sr_n.g sr_n.s sr_p.g sr_p.s}
    clk       -8.2  {clock_n.g clock_p.g}
    clkb      -6.8  {clock_n.g clock_n.s clock_p.g clock_p.s}
    tap       -6.1  {clock_n.g clock_p.g}
    share_b   -5.4  {clock_n.g clock_n.s clock_p.g clock_p.s}
    delay     -1.2  {clock_n.g clock_p.g}
    latch_en  3.0   {clock_n.g clock_n.s clock_p.g clock_p.s}
    latch_clk_b 4.3 {clock_n.g clock_n.s clock_p.g clock_p.s}
}

# Row geometry
set track_pitch 0.46
set gate_reach {n 0.275 p 0.32}

proc u {x} {return [expr {round($x * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias with the longer enclosure along the wire they join
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Generate a kit cell once for each set of parameters, noting the bottom edge of its diffusion
proc generate {generator params} {
    global generated diffusion_bottom
    set key "$generator $params"
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$generator scratch {*}$params
        set cell [instance list celldef scratch]
        select cell scratch
        delete
        load $cell -silent
        box values -20000 -20000 20000 20000
        select area ndiff,pdiff
        set diffusion_bottom($cell) [expr {[lindex [select bbox] 1] / 200.0}]
        select clear
        load comparator -silent
        set generated($key) $cell
    }
    return $generated($key)
}

# Place a generated cell with its origin at x y
proc place {inst cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
    identify $inst
}

# Start an empty top cell
puts "layout: drawing the comparator"
load comparator -silent
snap internal
drc off
box values 0 0 0 0

# Stack the rows
set y_top 0.0
foreach {row spec} $rows {
    lassign $spec type rail wmax gate_lanes sd_lanes
    set reach [dict get $gate_reach $type]
    set count [llength $gate_lanes]
    set base [expr {$y_top + 0.8 + ($count - 1) * $track_pitch + 0.55 + $reach}]
    set gate_y [expr {$base - $reach}]
    foreach channel {g s} lanes [list $gate_lanes $sd_lanes] {
        set index 0
        foreach entry $lanes {
            if {$channel eq "g"} {
                set y [expr {$gate_y - 0.55 - $index * $track_pitch}]
            } else {
                set y [expr {$base + $wmax + 0.5 + $index * $track_pitch}]
            }
            foreach net $entry {
                if {$net eq "shield"} {
                    lappend shield_y($row.$channel) $y
                } else {
                    set track($row.$channel.$net) $y
                }
            }
            incr index
        }
    }
    set rail_y [expr {$base + $wmax + 0.5 + (max([llength $sd_lanes], 1) - 1) * $track_pitch + 0.6}]
    set row_base($row) $base
    set row_rail($row) $rail_y
    set row_type($row) $type
    set row_net($row) $rail
    set row_left($row) 1e9
    set row_right($row) -1e9
    set y_top [expr {$rail_y + 0.24}]
}

# Note a connection on a lane
proc reach {key x} {
    global reached
    lappend reached($key) $x
}

# Find the twin of a net on its own channel, if it has one
proc twin {channel net} {
    global matched
    if {![dict exists $matched $channel]} {return {}}
    lassign [dict get $matched $channel] first second
    if {$net eq $first} {return $second}
    if {$net eq $second} {return $first}
    return {}
}

# Transistors and their stubs to lanes
foreach {row net} $straps {set strapped($row.$net) 1}
set stubs {}
set island_taps {}
foreach {row inst well} $islands {set island_of($row.$inst) $well}
foreach {row inst device share x gate left right} $devices {
    lassign [dict get $size $device] model width length
    if {[info exists island_of($row.$inst)]} {
        set well $island_of($row.$inst)
        lappend island_spans($row) [expr {$x - $island_reach}] [expr {$x + $island_reach}]
        set tap_x [expr {$left eq $well ? $x - $length / 2.0 - 0.145 : $x + $length / 2.0 + 0.145}]
        lappend island_taps $tap_x [expr {$row_base($row) + $width + 0.55}]
    }
    set w [expr {double($width) / $share}]
    set base $row_base($row)
    set cell [generate sky130_fd_pr__$model "w $w l $length nf 1 guard 0 topc 0 botc 1"]
    place $inst $cell $x [expr {$base - $diffusion_bottom($cell)}]
    set half [expr {$length / 2.0 + 0.145}]
    set row_left($row) [expr {min($row_left($row), $x - $half - 0.6)}]
    set row_right($row) [expr {max($row_right($row), $x + $half + 0.6)}]
    set gate_y [expr {$base - [dict get $gate_reach $row_type($row)]}]
    foreach {column net} [list [expr {$x - $half}] $left [expr {$x + $half}] $right] {
        if {$net eq $row_net($row)} {
            lappend stubs $column [expr {$base + $w - 0.1}] $column $row_rail($row) {}
        } elseif {[info exists strapped($row.$net)]} {
            lappend strap_columns($row.$net) $column
            set strap_y($row.$net) [expr {$base + $w}]
        } else {
            if {![info exists track($row.s.$net)]} {error "no lane for $net in $row"}
            set end $track($row.s.$net)
            set other [twin $row.s $net]
            if {$other ne {}} {set end [expr {max($end, $track($row.s.$other))}]}
            lappend stubs $column [expr {$base + $w - 0.1}] $column [expr {$end + 0.18}] [list $column $track($row.s.$net)]
            reach $row.s.$net $column
        }
    }
    if {$gate eq $row_net($row)} {
        # Tie a dummy's gate to its outer column, which already runs to the rail
        set outer [expr {$x < 0 ? $x - $half : $x + $half}]
        rect m1 $x [expr {$gate_y - 0.115}] $outer [expr {$gate_y + 0.115}]
        rect m1 [expr {$outer - 0.115}] [expr {$gate_y - 0.115}] [expr {$outer + 0.115}] [expr {$base + 0.1}]
    } else {
        if {![info exists track($row.g.$gate)]} {error "no lane for $gate in $row"}
        set end $track($row.g.$gate)
        set other [twin $row.g $gate]
        if {$other ne {}} {set end [expr {min($end, $track($row.g.$other))}]}
        lappend stubs $x $gate_y $x [expr {$end - 0.18}] [list $x $track($row.g.$gate)]
        reach $row.g.$gate $x
    }
}
puts "layout: [expr {[llength $devices] / 8}] transistors placed"

# Draw the stubs and the straps on metal1
foreach {x1 y1 x2 y2 via} $stubs {
    rect m1 [expr {$x1 - 0.115}] $y1 [expr {$x2 + 0.115}] $y2
    if {$via ne {}} {via1 {*}$via}
}
foreach key [array names strap_columns] {
    set columns $strap_columns($key)
    set y $strap_y($key)
    rect m1 [expr {[tcl::mathfunc::min {*}$columns] - 0.115}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$columns] + 0.115}] [expr {$y + 0.13}]
}

# Landings above the top row, where the resistor ends join their risers on metal2
set landing [dict create tap [expr {$y_top + 0.7}] delay [expr {$y_top + 1.3}]]
set resistor_base [expr {$y_top + 2.3}]

# Draw the risers
foreach {net x channels} $risers {
    set ys {}
    foreach channel $channels {
        if {[string is double $channel]} {lappend ys $channel; continue}
        if {![info exists track($channel.$net)]} {error "riser $net: no lane in $channel"}
        lappend ys $track($channel.$net)
        via2 $x $track($channel.$net)
        reach $channel.$net $x
    }
    if {[dict exists $landing $net]} {
        lappend ys [dict get $landing $net]
        via2 $x [dict get $landing $net]
    }
    if {$net eq "clkb"} {lappend ys [expr {$resistor_base + 1.0}]}
    rect m3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# Work out the lane spans, twins first and then the symmetric nets
foreach key [array names reached] {
    set span($key) [list [expr {[tcl::mathfunc::min {*}$reached($key)] - 0.19}] [expr {[tcl::mathfunc::max {*}$reached($key)] + 0.19}]]
}
foreach {channel pair} $matched {
    lassign $pair first second
    lassign $span($channel.$first) left1 right1
    lassign $span($channel.$second) left2 right2
    set extent [expr {max(-min($left1, $left2), max($right1, $right2))}]
    set span($channel.$first) [list [expr {-$extent}] $extent]
    set span($channel.$second) [list [expr {-$extent}] $extent]
}
foreach key [array names span] {
    lassign [split $key .] row channel net
    if {![dict exists $symmetric $row.$channel] || $net ni [dict get $symmetric $row.$channel]} continue
    lassign $span($key) left right
    set span($key) [list [expr {min($left, -min($right, $core_edge))}] [expr {max($right, min(-$left, $core_edge))}]]
}

# Draw the lanes on metal2, refusing overlaps between nets that share one
set spans {}
foreach key [lsort [array names span]] {
    lassign [split $key .] row channel net
    lassign $span($key) left right
    set y $track($key)
    foreach {other_key other_left other_right other_y} $spans {
        if {$other_y == $y && [lindex [split $other_key .] 0] eq $row && $left < $other_right + 0.14 && $other_left < $right + 0.14} {
            error "lanes $key and $other_key overlap"
        }
    }
    lappend spans $key $left $right $y
    rect m2 $left [expr {$y - 0.14}] $right [expr {$y + 0.14}]
}

# Draw the shields and tie them to the rail on metal1
foreach {row spec} $shields {
    set ys {}
    foreach channel {g s} {
        if {![dict exists $spec $channel]} continue
        set extent [dict get $spec $channel]
        foreach y $shield_y($row.$channel) {
            rect m2 [expr {-$extent}] [expr {$y - 0.14}] $extent [expr {$y + 0.14}]
            lappend ys $y
        }
    }
    foreach x [dict get $spec ties] {
        foreach y $ys {via1 $x $y}
        rect m1 [expr {$x - 0.115}] [expr {[tcl::mathfunc::min {*}$ys] - 0.18}] [expr {$x + 0.115}] $row_rail($row)
    }
    if {[dict exists $spec trim]} {
        lassign [dict get $spec trim] x bottom top
        set bottom [expr {$row_base($row) + $bottom}]
        set top [expr {$row_base($row) + $top}]
        foreach y $shield_y($row.s) {
            if {$y > $bottom && $y < $top} {via1 $x $y}
        }
        rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $top
    }
}

# MIM capacitors, noting the outer edges of their metal3
set plate_edges {}
proc capacitor {inst size x y orient} {
    global plate_edges
    lassign $size width length
    if {$length eq ""} {set length $width}
    set cell [generate sky130_fd_pr__cap_mim_m3_1 "w $width l $length"]
    set left [expr {$orient in {h 180}}]
    place $inst $cell [expr {$left ? $x - 0.73 : $x + 0.73}] $y $orient
    lappend plate_edges [expr {$x - $width / 2.0 - ($left ? 1.66 : 0.2)}]
    lappend plate_edges [expr {$x + $width / 2.0 + ($left ? 0.2 : 1.66)}]
}
foreach {inst spec} $mims {
    capacitor $inst {*}$spec
}

# Clock timing resistors above the clock rows, their bottom edges level
proc resistor_end {x y} {
    rect li [expr {$x - 0.175}] [expr {$y - 0.3}] [expr {$x + 0.175}] [expr {$y + 0.3}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
}
set ends {}
foreach {inst spec} $resistors {
    lassign $spec segments length x
    set cell [generate sky130_fd_pr__res_xhigh_po_0p35 "w 0.35 l $length nx $segments snake 1 guard 0"]
    set width [expr {0.35 + ($segments - 1) * 0.83}]
    set height [expr {$length + 2.68}]
    place $inst $cell $x [expr {$resistor_base + $height / 2.0}]
    set plate_top [expr {$resistor_base + $height}]
    set offset [expr {$width / 2.0 - 0.175}]
    dict set ends $inst [list [expr {$x - $offset}] [expr {$x + $offset}]]
    set resistor_top($inst) $plate_top
    lappend plate_edges [expr {$x - $width / 2.0 - 0.5}] [expr {$x + $width / 2.0 + 0.5}]
}
set cap_top [tcl::mathfunc::max {*}[lmap inst [dict keys $resistors] {set resistor_top($inst)}]]
set end_y [expr {$resistor_base + 1.0}]
lassign [dict get $ends xrtap] tap_left tap_right
lassign [dict get $ends xrdelay] delay_left delay_right

# clkb rises straight into the left end of the tap resistor
resistor_end $tap_left $end_y
via1 $tap_left $end_y
via2 $tap_left $end_y

# Join the tap between the two resistors on metal1 and bring it down to its landing
resistor_end $tap_right $end_y
resistor_end $delay_left $end_y
rect m1 [expr {$tap_right - 0.145}] [expr {$end_y - 0.2}] [expr {$delay_left + 0.145}] [expr {$end_y + 0.2}]
set y [dict get $landing tap]
rect m1 [expr {$tap_right - 0.145}] [expr {$y - 0.18}] [expr {$tap_right + 0.145}] $end_y
via1 $tap_right $y
rect m2 -6.1 [expr {$y - 0.14}] $tap_right [expr {$y + 0.14}]

# Bring the far end of the delay resistor down to its landing
resistor_end $delay_right $end_y
set y [dict get $landing delay]
rect m1 [expr {$delay_right - 0.145}] [expr {$y - 0.18}] [expr {$delay_right + 0.145}] $end_y
via1 $delay_right $y
rect m2 -1.2 [expr {$y - 0.14}] $delay_right [expr {$y + 0.14}]

# Rails and taps, with the vss spine on the left and the vdda spine on the right
set left_edge [tcl::mathfunc::min {*}[lmap row [dict keys $rows] {set row_left($row)}] {*}[lmap {key left right y} $spans {set left}] {*}$plate_edges]
set right_edge [tcl::mathfunc::max {*}[lmap row [dict keys $rows] {set row_right($row)}] {*}[lmap {key left right y} $spans {set right}] {*}$plate_edges]
set spine_x(vss) [expr {$left_edge - 1.0}]
set spine_x(vdda) [expr {$right_edge + 1.0}]
set bottom_edge -12.8
set top_edge [expr {$cap_top + 2.2}]
foreach row [dict keys $rows] {
    set y $row_rail($row)
    set left $row_left($row)
    set right $row_right($row)
    if {$row_type($row) eq "n"} {
        set diffusion psd
        set contact psc
        rect m1 [expr {$spine_x(vss) - 0.25}] [expr {$y - 0.24}] $right [expr {$y + 0.24}]
    } else {
        set diffusion nsd
        set contact nsc
        rect m1 $left [expr {$y - 0.24}] [expr {$spine_x(vdda) + 0.25}] [expr {$y + 0.24}]
    }

    # Split the row's well and tap strip around its islands
    set inset [expr {$row_type($row) eq "p" ? 0.3 : 0.0}]
    set pieces [list [list [expr {$left - $inset}] [expr {$right + $inset}]]]
    if {[info exists island_spans($row)]} {
        foreach {island_left island_right} $island_spans($row) {
            rect nwell $island_left [expr {$row_base($row) - 0.7}] $island_right [expr {$y + 0.5}]
            set cut_left [expr {$island_left - $well_spacing}]
            set cut_right [expr {$island_right + $well_spacing}]
            set kept {}
            foreach piece $pieces {
                lassign $piece piece_left piece_right
                if {$cut_left > $piece_left + 1.2} {lappend kept [list $piece_left [expr {min($piece_right, $cut_left)}]]}
                if {$cut_right < $piece_right - 1.2} {lappend kept [list [expr {max($piece_left, $cut_right)}] $piece_right]}
            }
            set pieces $kept
        }
    }
    foreach piece $pieces {
        lassign $piece piece_left piece_right
        if {$row_type($row) eq "p"} {
            rect nwell $piece_left [expr {$row_base($row) - 0.7}] $piece_right [expr {$y + 0.5}]
        }
        set piece_left [expr {$piece_left + $inset}]
        set piece_right [expr {$piece_right - $inset}]
        rect li $piece_left [expr {$y - 0.085}] $piece_right [expr {$y + 0.085}]
        rect $diffusion $piece_left [expr {$y - 0.085}] $piece_right [expr {$y + 0.085}]
        rect $contact [expr {$piece_left + 0.3}] [expr {$y - 0.085}] [expr {$piece_right - 0.3}] [expr {$y + 0.085}]
        rect mcon [expr {$piece_left + 0.3}] [expr {$y - 0.085}] [expr {$piece_right - 0.3}] [expr {$y + 0.085}]
    }
    via1 $spine_x($row_net($row)) $y
}

# Island taps under the source column's metal1
foreach {x y} $island_taps {
    rect nsd [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect nsc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
foreach net {vss vdda} {
    rect m2 [expr {$spine_x($net) - 0.25}] $bottom_edge [expr {$spine_x($net) + 0.25}] $top_edge
}

# Bring the output and share plates to their risers on metal4, each pair mirrored
foreach side {-1 1} {
    set plate [expr {$side * 8.9}]
    set riser [expr {$side * 6.4}]
    rect m4 [expr {$plate - 0.2}] -3.1 [expr {$plate + 0.2}] 0.7
    rect m4 $plate 0.3 $riser 0.7
    via3 $riser 0.5
    set plate [expr {$side * 13.6}]
    set riser [expr {$side * 8.02}]
    rect m4 [expr {$plate - 0.2}] -8.5 [expr {$plate + 0.2}] 1.4
    rect m4 $plate 1.0 $riser 1.4
    via3 $riser 1.2
}

# Bring the reservoir plates out to the tail switches. Each run is mirrored to the left as far as it
# reaches to the right, so that it crosses both twin risers alike.
rect m4 -0.2 -4.6 0.2 2.3
rect m4 -15.45 1.9 15.45 2.3
via3 15.45 2.1
foreach x {-3.0 3.0} {
    rect m3 [expr {$x - 0.15}] -0.5 [expr {$x + 0.15}] 2.8
    via3 $x 2.8
}
rect m4 -12.75 2.6 12.75 3.0
via3 12.75 2.8

# Join the bottom plates at vss along the foot of the capacitors
rect m3 $spine_x(vss) -12.45 11.0 -11.45
rect m3 -8.2 -12.45 -7.2 -4.3
rect m3 7.2 -12.45 8.2 -4.3
via2 $spine_x(vss) -11.95

# Label the ports on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
set middle [expr {($track(fia_n.g.inp) + $track(fia_p.g.inp)) / 2.0}]
pin inp m3 -1.75 $middle -1.45 [expr {$middle + 0.3}]
pin inn m3 1.45 $middle 1.75 [expr {$middle + 0.3}]
set middle [expr {($track(clock_n.g.clk) + $track(clock_p.g.clk)) / 2.0}]
pin clk m3 -8.35 $middle -8.05 [expr {$middle + 0.3}]
pin vref m2 -0.3 [expr {$track(fia_p.s.vref) - 0.14}] 0.3 [expr {$track(fia_p.s.vref) + 0.14}]
set middle [expr {($track(sr_n.s.q) + $track(sr_p.g.q)) / 2.0}]
pin outp m3 -3.4 $middle -3.1 [expr {$middle + 0.3}]
pin outn m3 3.1 $middle 3.4 [expr {$middle + 0.3}]
foreach net {vss vdda} {
    pin $net m2 [expr {$spine_x($net) - 0.25}] 0 [expr {$spine_x($net) + 0.25}] 0.5
}

# Write the GDS before the rule check, whose full style drops the resistors' urpm layer from the output
select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "layout: wrote $gds_path"

# Check the rules
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "layout: Magic DRC errors = $errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        set first [lmap value [lindex $boxes 0] {expr {$value / 200.0}}]
        puts "layout: [llength $boxes] x $rule, first at $first"
    }
}
quit -noprompt
