# Amesar comparator layout

set root [file dirname [file dirname [file normalize [info script]]]]
set gds_path $root/build/layout/comparator.gds

# Device models and sizes (W and L in um)
set size {
    MNP     {nfet_01v8_lvt 3.5 0.5}
    MNN     {nfet_01v8_lvt 3.5 0.5}
    MPP     {pfet_01v8 3 0.5}
    MPN     {pfet_01v8 3 0.5}
    MTP     {pfet_01v8_hvt 1 0.15}
    MTN     {nfet_01v8 1 0.15}
    MRP     {pfet_01v8_hvt 1 0.15}
    MRN     {nfet_01v8 0.6 0.15}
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
    MIP2    {pfet_01v8_hvt 0.5 0.15}
    MIN2    {nfet_01v8 0.42 0.15}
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
    SHAREGN {nfet_01v8 0.42 0.45}
    NANDP   {pfet_01v8_hvt 0.42 0.15}
    NANDN   {nfet_01v8 0.42 0.15}
    LCLKP   {pfet_01v8_hvt 0.42 0.15}
    LCLKN   {nfet_01v8 0.42 0.15}
    QUENCHP {pfet_01v8_hvt 0.5 0.15}
    QUENCHN {nfet_01v8 0.5 0.15}
}

# Rows from the bottom: type, rail net, tallest device, gate lanes, source and drain lanes.
# Lane 0 lies next to the devices, nets named together share a lane, and a shield lane is tied to the
# rail. The clock rows sit under the FIA rows so that their drivers reach the FIA gates in one short
# riser, and no clock lane runs beside its complement or an opposite-phase clock without a shield.
set rows {
    clock_n {n vss 2 {{tap share_b delay delay_b clk} {done_n clkd} shield fia_clkb} {{share_b share_gate delay_b clkb fia_clkb clkd} {latch_clk_b sn} bot sp}}
    clock_p {p vdda 2 {{tap share_b delay delay_b clk} clkd shield fia_clkb {} done_n} {{share_b share_gate delay_b latch_clk_b clkb fia_clkb clkd} top sp}}
    fia_n   {n vss 2 {inp inn {clkd share_gate fia_clkb}} {sn shield {fia_outp sharep sharen} fia_outn shield vref}}
    fia_p   {p vdda 1.5 {inp inn} {sp shield fia_outp fia_outn shield}}
    arm_n   {n vss 2 {{fia_outp fia_outn} shield {} latp latn {} shield {latch_clk_b latch_clk}} {{xn xp} {tail latch_clk} {latn latp}}}
    arm_p   {p vdda 1 {latch_clk shield {} latp latn {} shield latch_clk_b} {{xn xp} {latn latp latch_clk}}}
    sr_n    {n vss 0.42 {{latn_inv latp_inv} {latn qb latp} q {set_n reset_n}} {{latn_inv set_n q done_n qb reset_n latp_inv} {nq nqb}}}
    sr_p    {p vdda 0.42 {{latn_inv latp_inv} {latn qb latp} q {set_n reset_n}} {{latn_inv set_n q qb reset_n latp_inv} done_n}}
}

# Shield spans (left and right) in each channel and the places where each row ties its shields to its
# rail. A trim (x, bottom and top above the row's base) is a short rail strap that gives the inner output
# columns of the ABBA pair the same rail coupling as the outer ones get from the dummies.
set shields {
    clock_n {g {3.1 6.0} ties {3.5}}
    clock_p {g {3.1 6.0} ties {3.5}}
    fia_n {s {-6.8 6.8} ties {-4.345 4.345} trim {0 1.3 4.56}}
    fia_p {s {-6.8 6.8} ties {-4.345 4.345} trim {0 1.1 4.06}}
    arm_n {g {-4.8 4.8} ties {-3.4 3.4}}
    arm_p {g {-4.8 4.8} ties {0}}
}

# Devices: row, instance, size, share of the width, centre x, then gate, left and right nets
set devices {
    clock_n xshare_b_n    SHAREN 1 -8.7 tap vss share_b
    clock_n xshare_n      SHAREGN 1 -7.3 share_b vss share_gate
    clock_n xdelay_b_n    NANDN 1 -5.6 delay vss delay_b
    clock_n xlatch_clk_b_n1 NANDN 1 -4.2 delay_b latch_clk_b nand_mid
    clock_n xlatch_clk_b_n2 NANDN 1 -2.8 clk nand_mid vss
    clock_n xclk_n        CLKN 1 -1.4 clk clkb vss
    clock_n xquench_n1    QUENCHN 1 0 clk fia_clkb quench
    clock_n xquench_n2    QUENCHN 1 1.4 done_n quench vss
    clock_n MIN2  MIN2 1 2.8 fia_clkb vss clkd
    clock_n MCN   MCN 1 4.2 fia_clkb vss sn
    clock_n MTN   MTN 1 5.6 clkd sn bot
    clock_n MRN   MRN 1 7.0 fia_clkb bot vss
    clock_n MCP   MCP 1 8.4 fia_clkb vss sp

    clock_p xshare_b_p    SHAREP 1 -8.7 tap vdda share_b
    clock_p xshare_p      SHAREP 1 -7.3 share_b vdda share_gate
    clock_p xdelay_b_p    NANDP 1 -5.6 delay vdda delay_b
    clock_p xlatch_clk_b_p2 NANDP 1 -4.2 delay_b vdda latch_clk_b
    clock_p xlatch_clk_b_p1 NANDP 1 -2.8 clk latch_clk_b vdda
    clock_p xclk_p        CLKP 1 -1.4 clk clkb vdda
    clock_p xquench_p1    QUENCHP 1 0 clk fia_clkb vdda
    clock_p xquench_p2    QUENCHP 1 1.4 done_n vdda fia_clkb
    clock_p MIP2  MIP2 1 2.8 fia_clkb vdda clkd
    clock_p MRPa  MRP 2 4.2 clkd vdda top
    clock_p MRPb  MRP 2 5.6 clkd top vdda
    clock_p MTP   MTP 1 7.0 fia_clkb top sp

    fia_n MAP   MAP 1 -9.4 clkd vref sharep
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
    fia_n MAN   MAN 1 9.4 clkd sharen vref

    fia_p DP1   MPP 2 -3.95 vdda vdda vdda
    fia_p MPPa  MPP 2 -2.37 inp fia_outn sp
    fia_p MPNa  MPN 2 -0.79 inn sp fia_outp
    fia_p MPNb  MPN 2 0.79 inn fia_outp sp
    fia_p MPPb  MPP 2 2.37 inp sp fia_outn
    fia_p DP2   MPP 2 3.95 vdda vdda vdda

    arm_n xlatch_clk_n1 LCLKN 1 -7.8 latch_clk_b vss latch_clk
    arm_n XM3   XM3 1 -2.6 latp latn xn
    arm_n XM1   XM1 1 -1.3 fia_outp xn tail
    arm_n XMT   XMT 1 0 latch_clk tail vss
    arm_n XM2   XM2 1 1.3 fia_outn tail xp
    arm_n XM4   XM4 1 2.6 latn xp latp
    arm_n xlatch_clk_n2 LCLKN 1 7.8 latch_clk_b latch_clk vss

    arm_p xlatch_clk_p1 LCLKP 1 -7.8 latch_clk_b vdda latch_clk
    arm_p XM9   XM9 1 -3.9 latch_clk vdda xn
    arm_p XM7   XM7 1 -2.6 latch_clk vdda latn
    arm_p XM5   XM5 1 -1.3 latp latn vdda
    arm_p XM6   XM6 1 1.3 latn vdda latp
    arm_p XM8   XM8 1 2.6 latch_clk latp vdda
    arm_p XM10  XM10 1 3.9 latch_clk xp vdda
    arm_p xlatch_clk_p2 LCLKP 1 7.8 latch_clk_b latch_clk vdda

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
}

# PMOS in their own n-well, tied through a tap on their source column: row, instance, well net.
# MAP and MAN have their source on vref, so their well follows vref whichever supply rises first. They
# sit in the FIA's NMOS row so that clkd reaches every FIA gate from one lane.
set islands {
    fia_n MAP vref
    fia_n MAN vref
}
set island_reach 0.8
set well_spacing 1.3

# Nets joined by a short metal1 strap above their devices instead of a lane
set straps {fia_n midp fia_n midn sr_p nd clock_n quench clock_n nand_mid}

# Lanes made symmetric about x = 0, so that a lane crossing a twin riser also crosses its mirror image
set symmetric {
    fia_n.s {sn}
    fia_p.s {sp}
    arm_p.g {latch_clk}
}

# Lanes run on metal4 instead, at a height below their landing track (above it when negative), and each
# gate drops to its metal1 stub through a via stack. The FIA's clocks reach gates 19 um apart this way with
# little capacitance, and clkd lies 1.2 um from the opposite-phase share gate and FIA clock.
set upper {
    fia_n.g.clkd 0
    fia_n.g.share_gate 1.2
    fia_n.g.fia_clkb -1.2
}

# Lanes drawn as separate pieces wherever their connections lie more than 3 um apart
set split {arm_n.s.latch_clk arm_p.s.latch_clk arm_n.g.latch_clk_b}

# Twins on separate lanes: both get the union of their spans, and the nearer twin's stubs run on
# to the farther lane so that both carry the same metal1. The latch's cross-coupled gates need
# neither, because their lanes are mirror images between equal neighbours.
set matched {
    fia_n.s {fia_outp fia_outn}
    fia_p.s {fia_outp fia_outn}
    fia_n.g {inp inn}
    fia_p.g {inp inn}
}

# Risers on metal3: net, x, and the channels whose lane of that net they join. The word landing takes the
# riser down to its net's landing under the clock rows.
set risers {
    tap       -8.7  {landing clock_n.g clock_p.g}
    share_b   -8.0  {clock_n.s clock_p.s clock_n.g clock_p.g}
    share_gate -6.6 {clock_n.s clock_p.s fia_n.g}
    delay     -5.6  {landing clock_n.g clock_p.g}
    delay_b   -4.9  {clock_n.s clock_p.s clock_n.g clock_p.g}
    latch_clk_b -3.5 {clock_n.s clock_p.s landing}
    clk       -2.1  {clock_n.g clock_p.g}
    clkb      -0.8  {landing clock_n.s clock_p.s}
    fia_clkb  0.7   {clock_n.s clock_p.s clock_n.g clock_p.g fia_n.g}
    done_n    1.4   {clock_n.g clock_p.g}
    clkd      3.5   {clock_n.s clock_p.s clock_n.g clock_p.g fia_n.g}
    done_n    10.1  {clock_p.g sr_p.s}
    sn        10.8  {clock_n.s fia_n.s}
    sp        11.5  {clock_n.s clock_p.s fia_p.s}
    latch_clk_b -22.3 {landing arm_p.g}
    latch_clk_b -8.5 {arm_n.g arm_p.g}
    latch_clk_b 8.5 {arm_n.g arm_p.g}
    fia_outp  -6.4  {fia_n.s fia_p.s arm_n.g}
    fia_outn  6.4   {fia_n.s fia_p.s arm_n.g}
    inp       -1.6  {fia_n.g fia_p.g}
    inn       1.6   {fia_n.g fia_p.g}
    latch_clk -7.1  {arm_n.s arm_p.s arm_p.g}
    latch_clk 7.1   {arm_n.s arm_p.s arm_p.g}
    latch_clk 0     {arm_n.g arm_p.g}
    xn        -3.2  {arm_n.s arm_p.s}
    xp        3.2   {arm_n.s arm_p.s}
    latn      -4.5  {arm_n.s arm_n.g arm_p.g arm_p.s sr_n.g sr_p.g}
    latp      4.5   {arm_n.s arm_n.g arm_p.g arm_p.s sr_n.g sr_p.g}
    latn_inv  -6.9  {sr_n.g sr_n.s sr_p.g sr_p.s}
    set_n     -5.3  {sr_n.g sr_n.s sr_p.g sr_p.s}
    q         -3.25 {sr_n.g sr_n.s sr_p.g sr_p.s}
    done_n    1.3   {sr_n.s sr_p.s}
    qb        3.25  {sr_n.g sr_n.s sr_p.g sr_p.s}
    reset_n   5.3   {sr_n.g sr_n.s sr_p.g sr_p.s}
    latp_inv  6.9   {sr_n.g sr_n.s sr_p.g sr_p.s}
}

# Poly resistors of the clock timing, left of the clock rows: snake segments, segment length and the
# centre x. Both ends of an even snake lie at its bottom edge, under which the landings run to the risers.
set resistors {
    xrdelay {12 6.5 -18.9}
    xrtap   {4 7 -11.8}
}

# MIM capacitors: size (a square's side, or width and length), and the side of the cell. The share
# capacitors stand beside the FIA rows, each with its top plate facing them, and the reservoir beside the
# clock rows next to the tail switches.
set mims {
    CSP     {6.2 left}
    CSN     {6.2 right}
    CRES    {8.5 right}
}
set mim_inner 12.9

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

# Stack via2 and via3 at x, from a metal2 lane at y to metal4 at top_y
proc via_stack {x y top_y} {
    via2 $x $y
    rect m3 [expr {$x - 0.21}] [expr {min($y, $top_y) - 0.3}] [expr {$x + 0.21}] [expr {max($y, $top_y) + 0.3}]
    via3 $x $top_y
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.165}] [expr {$x + 0.21}] [expr {$y + 0.165}]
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
set drops {}
set island_taps {}
foreach {row inst well} $islands {set island_of($row.$inst) $well}
foreach {row inst device share x gate left right} $devices {
    lassign [dict get $size $device] model width length
    set polarity [string index $model 0]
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
    set gate_y [expr {$base - [dict get $gate_reach $polarity]}]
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
        if {[dict exists $upper $row.g.$gate]} {lappend drops $row.g.$gate $x}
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

# Landings under the clock rows, where the resistor ends join their risers on metal2
set lowest [expr {$row_base(clock_n) - [dict get $gate_reach n] - 0.55 - ([llength [lindex [dict get $rows clock_n] 3]] - 1) * $track_pitch}]
set landing [dict create tap [expr {$lowest - 0.55}] clkb [expr {$lowest - 1.05}] delay [expr {$lowest - 1.55}] latch_clk_b [expr {$lowest - 2.05}]]
set resistor_base [expr {$lowest - 0.45}]

# MIM capacitors beside the FIA rows and the clock rows: the share capacitor centred a little under the
# NMOS rail, and the reservoir below the plate lane of its top plate
proc mim_extent {size} {
    lassign $size width length
    if {$length eq ""} {set length $width}
    return [list $width $length [expr {$width / 2.0 + 0.93}] [expr {$length / 2.0 + 0.2}]]
}
set mim_y [dict create \
    CSP [expr {$row_rail(fia_n) - 1.0}] \
    CSN [expr {$row_rail(fia_n) - 1.0}] \
    CRES [expr {$track(clock_p.s.top) - 2.5}]]
# Draw the risers
foreach {net x channels} $risers {
    set ys {}
    foreach channel $channels {
        if {$channel eq "landing"} {
            set y [dict get $landing $net]
            lappend ys $y
            via2 $x $y
            continue
        }
        if {![info exists track($channel.$net)]} {error "riser $net: no lane in $channel"}
        if {[dict exists $upper $channel.$net]} {
            set y [expr {$track($channel.$net) - [dict get $upper $channel.$net]}]
            lappend ys $y
            via3 $x $y
            reach $channel.$net $x
            continue
        }
        lappend ys $track($channel.$net)
        via2 $x $track($channel.$net)
        reach $channel.$net $x
    }
    rect m3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# Join the capacitors' top plates on metal4 from a via stack on their lanes
set plate_edges {}
proc capacitor {inst size side y} {
    global mim_inner plate_edges tap_at
    lassign [mim_extent $size] width length half_x half_y
    set sign [expr {$side eq "left" ? -1 : 1}]
    set x [expr {$sign * ($mim_inner + $half_x)}]
    set cell [generate sky130_fd_pr__cap_mim_m3_1 "w $width l $length"]
    place $inst $cell $x $y [expr {$side eq "left" ? "h" : "0"}]
    lappend plate_edges [expr {$x - $half_x}] [expr {$x + $half_x}]

    # Note where the bottom plate can take a via, between the top plate and the cell's own via row
    set tap_at($inst) [list [expr {$x + $sign * ($width / 2.0 - 0.15)}] $y]

    # Return the inner edge of the top plate's metal4
    return [expr {$x - $sign * ($half_x - 0.395)}]
}
foreach {inst spec} $mims {
    lassign $spec size side
    set plate_inner($inst) [capacitor $inst $size $side [dict get $mim_y $inst]]
}
foreach {inst net lane x} {CSP sharep fia_n.s -8.6 CSN sharen fia_n.s 8.6 CRES top clock_p.s 8.6} {
    set y $track($lane.$net)
    via_stack $x $y $y
    reach $lane.$net $x
    rect m4 $x [expr {$y - 0.2}] $plate_inner($inst) [expr {$y + 0.2}]
}

# Run the bottom plate lane of the reservoir under its plate to a tab of the plate
lassign $tap_at(CRES) x y
via2 $x $track(clock_n.s.bot)
rect m3 [expr {$x - 0.2}] [expr {$track(clock_n.s.bot) - 0.165}] [expr {$x + 0.2}] $y
reach clock_n.s.bot $x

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
    set span($key) [list [expr {min($left, -$right)}] [expr {max($right, -$left)}]]
}

# Draw the upper lanes on metal4 and drop each gate's stub to its lane
foreach {key x} $drops {
    via_stack $x $track($key) [expr {$track($key) - [dict get $upper $key]}]
}
foreach key [dict keys $upper] {
    lassign $span($key) left right
    set y [expr {$track($key) - [dict get $upper $key]}]
    rect m4 [expr {$left + 0.04}] [expr {$y - 0.15}] [expr {$right - 0.04}] [expr {$y + 0.15}]
    unset span($key)
}

# Cut the split lanes into their pieces
foreach key [array names span] {
    set lane_pieces($key) [list $span($key)]
    if {$key ni $split} continue
    set xs [lsort -real $reached($key)]
    set lane_pieces($key) {}
    set start [lindex $xs 0]
    set last $start
    foreach x [lrange $xs 1 end] {
        if {$x - $last > 3.0} {
            lappend lane_pieces($key) [list [expr {$start - 0.19}] [expr {$last + 0.19}]]
            set start $x
        }
        set last $x
    }
    lappend lane_pieces($key) [list [expr {$start - 0.19}] [expr {$last + 0.19}]]
}

# Draw the lanes on metal2, refusing overlaps between nets that share one
set spans {}
foreach key [lsort [array names span]] {
    lassign [split $key .] row channel net
    set y $track($key)
    foreach piece $lane_pieces($key) {
        lassign $piece left right
        foreach {other_key other_left other_right other_y} $spans {
            if {$other_y == $y && [lindex [split $other_key .] 0] eq $row && $left < $other_right + 0.14 && $other_left < $right + 0.14} {
                error "lanes $key and $other_key overlap"
            }
        }
        lappend spans $key $left $right $y
        rect m2 $left [expr {$y - 0.14}] $right [expr {$y + 0.14}]
    }
}

# Draw the shields and tie each to the rail where a tie falls inside its span
foreach {row spec} $shields {
    set tied {}
    foreach channel {g s} {
        if {![dict exists $spec $channel]} continue
        lassign [dict get $spec $channel] left right
        foreach y $shield_y($row.$channel) {
            rect m2 $left [expr {$y - 0.14}] $right [expr {$y + 0.14}]
            foreach x [dict get $spec ties] {
                if {$x > $left && $x < $right} {lappend tied $x $y}
            }
        }
    }
    foreach x [dict get $spec ties] {
        set ys {}
        foreach {tie_x y} $tied {
            if {$tie_x == $x} {via1 $x $y; lappend ys $y}
        }
        if {$ys eq {}} {error "shield tie at $x in $row meets no shield"}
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

# Clock timing resistors left of the clock rows, their bottom edges level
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
    set offset [expr {$width / 2.0 - 0.175}]
    dict set ends $inst [list [expr {$x - $offset}] [expr {$x + $offset}]]
    lappend plate_edges [expr {$x - $width / 2.0 - 0.5}] [expr {$x + $width / 2.0 + 0.5}]
}
set end_y [expr {$resistor_base + 1.0}]
lassign [dict get $ends xrdelay] delay_left delay_right
lassign [dict get $ends xrtap] tap_left tap_right

# Drop each resistor end to its landing and run the landing to its riser
proc landing_run {net x_end x_riser} {
    global end_y landing
    set y [dict get $landing $net]
    resistor_end $x_end $end_y
    rect m1 [expr {$x_end - 0.145}] [expr {$y - 0.18}] [expr {$x_end + 0.145}] $end_y
    via1 $x_end $y
    rect m2 $x_end [expr {$y - 0.14}] $x_riser [expr {$y + 0.14}]
}
foreach {net x channels} $risers {set riser_x($net) $x}
landing_run clkb $tap_right $riser_x(clkb)
landing_run tap $tap_left $riser_x(tap)
landing_run delay $delay_left $riser_x(delay)

# Run the inverted latch clock from the NAND to its riser at the left edge, below the resistors' landings.
# Its riser passes outside the FIA rows and their capacitors, since one at x = -11 coupled 0.15 fF more into
# fia_outp than into fia_outn and kicked the outputs apart as the latch fired.
set y [dict get $landing latch_clk_b]
rect m2 -22.3 [expr {$y - 0.14}] -3.5 [expr {$y + 0.14}]

# Join the two resistors at the tap on metal1
resistor_end $delay_right $end_y
rect m1 [expr {$delay_right - 0.145}] [expr {$end_y - 0.2}] [expr {$tap_left + 0.145}] [expr {$end_y + 0.2}]

# Rails and taps, with the vss spine on the left and the vdda spine on the right
set left_edge [tcl::mathfunc::min {*}[lmap row [dict keys $rows] {set row_left($row)}] {*}[lmap {key left right y} $spans {set left}] {*}$plate_edges]
set right_edge [tcl::mathfunc::max {*}[lmap row [dict keys $rows] {set row_right($row)}] {*}[lmap {key left right y} $spans {set right}] {*}$plate_edges]
set spine_x(vss) [expr {$left_edge - 1.0}]
set spine_x(vdda) [expr {$right_edge + 1.0}]
set bottom_edge [expr {[dict get $landing latch_clk_b] - 1.0}]
set top_edge [expr {$y_top + 0.5}]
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

# Tie the share capacitors' bottom plates to the FIA's NMOS rail, extended under the right one
set y $row_rail(fia_n)
foreach share {CSP CSN} {
    lassign $tap_at($share) x -
    via1 $x $y
    via2 $x $y
}
lassign $tap_at(CSN) x -
rect m1 $row_right(fia_n) [expr {$y - 0.24}] [expr {$x + 0.2}] [expr {$y + 0.24}]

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
pin clk m3 [expr {$riser_x(clk) - 0.15}] $middle [expr {$riser_x(clk) + 0.15}] [expr {$middle + 0.3}]
pin vref m2 -0.3 [expr {$track(fia_n.s.vref) - 0.14}] 0.3 [expr {$track(fia_n.s.vref) + 0.14}]
set middle [expr {($track(sr_n.s.q) + $track(sr_p.g.q)) / 2.0}]
pin outp m3 -3.4 $middle -3.1 [expr {$middle + 0.3}]
pin outn m3 3.1 $middle 3.4 [expr {$middle + 0.3}]
foreach net {vss vdda} {
    pin $net m2 [expr {$spine_x($net) - 0.25}] [expr {$row_rail(fia_n) - 0.25}] [expr {$spine_x($net) + 0.25}] [expr {$row_rail(fia_n) + 0.25}]
}
puts [format "layout: cell %.2f x %.2f um, %.0f um2" [expr {$spine_x(vdda) - $spine_x(vss) + 0.5}] [expr {$top_edge - $bottom_edge}] [expr {($spine_x(vdda) - $spine_x(vss) + 0.5) * ($top_edge - $bottom_edge)}]]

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
