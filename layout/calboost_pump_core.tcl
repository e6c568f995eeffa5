# calboost pump core in Magic: C1 and C2 array, switches S1 to S3, substrate ring

# Device sizes (um)
set unit_side 25.82
set boot_side 8.37
set pass_w 30.0
set pass_l 0.4
set pass_nf 6
array set aux_w {S1 4.0 S2 4.0 S3 1.0}
array set aux_l {S1 0.4 S2 0.4 S3 0.4}
array set aux_nf {S1 2 S2 2 S3 1}
set res_w 0.5
set res_l 4.5

# Switch nets, bottom to top of the switch column
# in_top and out_top are the highest metal levels of the IN and OUT stacks. VDD and VOUT stop below
# the TopMetal2 trunks that pass over S1 and S3.
set switches {
    S1 {in VDD out N1 gate G1 fb FB13 aux_gate A13_AUX in_top 4 out_top 7}
    S2 {in N1 out N2 gate G2 fb FB2 aux_gate N1 in_top 7 out_top 7}
    S3 {in N2 out VOUT gate G3 fb FB13 aux_gate N2 in_top 7 out_top 6}
}

set output build/layout/calboost_pump_core.gds
units microns

# Drawing helpers
set metals {m1 m2 m3 m4 m5 m6 m7}
set cuts {via1 via2 via3 via4 via5 via6}
# Cut areas sit this far inside both metals. TopVia1 needs 0.42 um of TopMetal1 beyond its 0.1 um border.
set cut_insets {0.06 0.06 0.06 0.06 0.35 0.05}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc area {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc cut {low x1 y1 x2 y2 {inset ""}} {
    if {$inset eq ""} {
        set inset [lindex $::cut_insets [expr {$low - 1}]]
    }
    area [lindex $::cuts [expr {$low - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Metal from level low to level high on one rectangle, with every via between
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        area [lindex $::metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        cut $level $x1 $y1 $x2 $y2
    }
}

proc name_net {text layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $text c $layer
}

proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# Bounding box of a generated cell, in um
proc extent {cell} {
    load $cell
    select top cell
    set found [box values]
    select clear
    return $found
}

# Kit device cells
proc pmos_cell {width length fingers} {
    if {$width / $fingers < 0.55} {
        error "fingers of $width / $fingers um are narrower than the 0.55 um that the rails below need"
    }
    set params [dict merge [sg13g2::sg13_hv_pmos_defaults] [list w [expr {$width / $fingers}] \
        l $length nf $fingers guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 doports 0]]
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$params]
}

proc mim_cell {side} {
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    return [magic::gencell_makecell sg13g2::cap_cmim {*}$params]
}

set pass_cell [pmos_cell $pass_w $pass_l $pass_nf]
set pass_box [extent $pass_cell]
foreach name {S1 S2 S3} {
    set aux_cell($name) [pmos_cell $aux_w($name) $aux_l($name) $aux_nf($name)]
    set aux_box($name) [extent $aux_cell($name)]
}
set res_params [dict merge [sg13g2::rppd_defaults] [list w $res_w l $res_l guard 0 bar 0 doports 0]]
set res_cell [magic::gencell_makecell sg13g2::rppd {*}$res_params]
set res_box [extent $res_cell]
set unit_cell [mim_cell $unit_side]
set boot_cell [mim_cell $boot_side]

cellname create calboost_pump_core
load calboost_pump_core

# Placed transistor: its diffusion edges and strip centres
# The generator's well surrounds the diffusion by 0.62 um, and strips sit l + 0.38 apart.
proc place_pmos {cell cell_box length fingers x y} {
    place $cell $x $y
    lassign $cell_box bx1 by1 bx2 by2
    set pitch [expr {$length + 0.38}]
    set device [dict create x0 [expr {$x + $bx1 + 0.62}] x1 [expr {$x + $bx2 - 0.62}] \
        y0 [expr {$y + $by1 + 0.62}] y1 [expr {$y + $by2 - 0.62}] pitch $pitch fingers $fingers]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {[dict get $device x0] + 0.15 + $k * $pitch}]
    }
    dict set device strips $strips
    return $device
}

# Rails of a placed transistor on Metal2
# Even strips (the outer ones) drop below the diffusion, odd strips take vias along the diffusion,
# and the gate contacts above the diffusion are tied along one rail.
proc rails {device} {
    dict with device {}
    set even {}
    set odd {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [lindex $strips $k]
        if {$k % 2 == 0} {
            lappend even $x
            area m1 [expr {$x - 0.13}] [expr {$y0 - 1.3}] [expr {$x + 0.13}] [expr {$y0 + 0.1}]
            area via1 [expr {$x - 0.1}] [expr {$y0 - 1.25}] [expr {$x + 0.1}] [expr {$y0 - 0.35}]
        } else {
            lappend odd $x
            area via1 [expr {$x - 0.1}] [expr {$y0 + 0.12}] [expr {$x + 0.1}] [expr {$y1 - 0.22}]
        }
    }
    set lower [list [expr {[lindex $even 0] - 0.13}] [expr {$y0 - 1.3}] \
        [expr {[lindex $even end] + 0.13}] [expr {$y0 - 0.3}]]
    set upper [list [expr {[lindex $odd 0] - 0.13}] [expr {$y0 + 0.02}] \
        [expr {[lindex $odd end] + 0.13}] [expr {$y1 - 0.17}]]
    set gate [list [expr {[lindex $strips 0] + $pitch / 2 - 0.13}] [expr {$y1 + 0.075}] \
        [expr {[lindex $strips end] - $pitch / 2 + 0.13}] [expr {$y1 + 0.365}]]
    area m2 {*}$lower
    area m2 {*}$upper
    area m2 {*}$gate
    return [dict create lower $lower upper $upper gate $gate]
}

# One switch: pass device, auxiliary device, bootstrap capacitor and well resistor in an n-well ringed
# by taps
# The pass device's outer strips are IN, its inner strips OUT. The resistor ties the well's tap ring to
# OUT. The cell is placed by the lower edge of the pass diffusion; its n-well starts well_depth lower.
set well_depth 9.37
proc switch_cell {name x bottom} {
    global pass_cell pass_box pass_l pass_nf aux_cell aux_box aux_l aux_nf boot_cell boot_side switches
    global res_cell res_box
    dict with switches $name {}

    # Pass device
    set y [expr {$bottom - [lindex $pass_box 1] - 0.62}]
    set pass [place_pmos $pass_cell $pass_box $pass_l $pass_nf $x $y]
    set pass_rails [rails $pass]
    dict with pass {}
    set lane_x0 [expr {$x0 + 0.02}]
    set lane_x1 [expr {$x1 - 0.02}]

    # IN stack under the pass device
    set in_box [list $lane_x0 [expr {$y0 - 3.5}] $lane_x1 [expr {$y0 - 0.3}]]
    stack {*}$in_box 2 $in_top

    # Auxiliary device beside it
    lassign $aux_box($name) bx1 by1 bx2 by2
    set aux [place_pmos $aux_cell($name) $aux_box($name) $aux_l($name) $aux_nf($name) \
        [expr {$x1 + 1.3 - $bx1 - 0.62}] [expr {$y0 + 1.4 - $by1 - 0.62}]]
    set aux_rails [rails $aux]
    set aux_x1 [dict get $aux x1]
    lassign [dict get $aux_rails lower] source_x0 source_y0 source_x1 source_y1
    lassign [dict get $aux_rails upper] drain_x0 drain_y0 drain_x1 drain_y1
    lassign [dict get $aux_rails gate] control_x0 control_y0 control_x1 control_y1
    lassign [dict get $pass_rails gate] gate_x0 gate_y0 gate_x1 gate_y1

    # Gate jog from the pass gate rail to the auxiliary drain rail, and an M3 link to the right
    set jog_x0 [expr {$x1 + 0.26}]
    set jog_x1 [expr {$x1 + 0.76}]
    set link_y0 [expr {max($y1 - 0.8, $source_y1 + 0.3)}]
    set link_y1 [expr {$link_y0 + 1.1}]
    set jog_y1 [expr {max($gate_y1, $link_y1 + 0.1)}]
    area m2 $gate_x1 $gate_y0 $jog_x1 $gate_y1
    area m2 $jog_x0 $drain_y0 $drain_x0 $drain_y1
    area m2 $jog_x0 $drain_y0 $jog_x1 $jog_y1
    name_net $gate m2 $jog_x0 $drain_y0 $jog_x1 $jog_y1

    # OUT lane over the pass device, up to the top metal it meets
    set out_y0 [expr {min([lindex [dict get $pass_rails upper] 1], $source_y0)}]
    set out_y1 [expr {max($y1 - 0.17, $y0 + 4.2)}]
    cut 2 {*}[dict get $pass_rails upper] 0.03
    cut 2 $source_x0 $source_y0 $source_x1 $source_y1 0.03
    area m3 $lane_x0 $source_y0 $source_x1 $source_y1
    stack $lane_x0 $out_y0 $lane_x1 $out_y1 3 5
    set out_box [list $lane_x0 [expr {$y0 + 1.8}] $lane_x1 $out_y1]
    stack {*}$out_box 5 $out_top

    # Auxiliary gate
    set aux_gate_x0 [expr {$aux_x1 + 0.45}]
    set aux_gate_x1 [expr {$aux_gate_x0 + 0.5}]
    area m2 $control_x1 $control_y0 $aux_gate_x1 $control_y1
    if {$aux_gate eq $in} {
        area m2 $aux_gate_x0 [expr {$y0 - 1.3}] $aux_gate_x1 $control_y1
        area m2 $lane_x1 [expr {$y0 - 1.3}] $aux_gate_x1 [expr {$y0 - 0.3}]
    } else {
        area m2 $aux_gate_x0 [expr {$y0 - 3.5}] $aux_gate_x1 $control_y1
        name_net $aux_gate m2 $aux_gate_x0 [expr {$y0 - 3.5}] $aux_gate_x1 [expr {$y0 - 2.5}]
    }

    # Well resistor below the auxiliary device, from the tap ring up to OUT
    # Its lower head drops on Metal1 to the ring, its upper head climbs to the OUT strip on Metal4.
    set res_x [expr {$x1 + 1.2}]
    set res_y [expr {$y0 - 4.7}]
    place $res_cell $res_x $res_y
    lassign $res_box rx0 ry0 rx1 ry1
    set head_y0 [expr {$res_y + $ry1 - 0.6}]
    set head_y1 [expr {$res_y + $ry1}]
    set c0 [expr {$res_x - 0.25}]
    set c1 [expr {$res_x + 0.25}]
    area m2 $c0 $head_y0 $c1 $head_y1
    area m3 $c0 $head_y0 $c1 $head_y1
    area m4 $c0 $head_y0 $c1 $source_y1
    cut 2 $c0 $head_y0 $c1 $head_y1
    cut 3 $c0 $head_y0 $c1 $head_y1
    cut 3 $c0 $source_y0 $c1 $source_y1
    set tie_y1 [expr {$res_y + $ry0 + 0.2}]
    area m2 $c0 [expr {$res_y + $ry0}] $c1 [expr {$res_y + $ry0 + 0.4}]

    # Gate up to TopMetal1 beside the bootstrap capacitor
    set stack_x0 [expr {$aux_gate_x1 + 0.6}]
    set stack_x1 [expr {$stack_x0 + 1.8}]
    set stack_y0 [expr {$link_y1 - 1.8}]
    stack $stack_x0 $stack_y0 $stack_x1 $link_y1 3 6
    area m3 $jog_x0 $link_y0 $stack_x0 $link_y1
    cut 2 $jog_x0 $link_y0 $jog_x1 $link_y1

    # Bootstrap capacitor, top plate on the gate, its plate level with the stack
    set boot_size [expr {$boot_side + 1.2}]
    set boot_x0 [expr {$stack_x1 + 0.6}]
    set boot_y0 [expr {max($y0 - 3.5, $link_y1 + 0.8 - $boot_size)}]
    set boot_x1 [expr {$boot_x0 + $boot_size}]
    set boot_y1 [expr {$boot_y0 + $boot_size}]
    place $boot_cell [expr {$boot_x0 + $boot_size / 2}] [expr {$boot_y0 + $boot_size / 2}]
    area m6 $stack_x0 [expr {max($stack_y0, $boot_y0 + 0.8)}] [expr {$boot_x0 + 2.0}] $link_y1

    # Bottom plate down to Metal4
    set fb_box [list [expr {$boot_x1 - 2.0}] [expr {$boot_y0 + 0.5}] [expr {$boot_x1 + 0.5}] [expr {$boot_y0 + 2.5}]]
    area m4 {*}$fb_box
    cut 4 [expr {$boot_x1 - 2.0}] [expr {$boot_y0 + 0.5}] $boot_x1 [expr {$boot_y0 + 2.5}]

    # N-well with its tap ring, which the resistor's lower head reaches on Metal1
    set ring_x0 [expr {$x0 - 0.75}]
    set ring_y0 [expr {$y0 - $::well_depth + 0.77}]
    set ring_x1 [expr {$boot_x1 + 0.75}]
    set ring_y1 [expr {max($boot_y1, $control_y1, $y1 + 0.37, $out_y1, $jog_y1) + 0.45}]
    box values [snap $ring_x0]um [snap $ring_y0]um [snap $ring_x1]um [snap $ring_y1]um
    sg13g2::hvnwell_draw
    lappend ::thick_oxide [snap [expr {$ring_x0 - 0.42}]] [snap [expr {$ring_y0 - 0.42}]] \
        [snap [expr {$ring_x1 + 0.42}]] [snap [expr {$ring_y1 + 0.42}]]
    area m1 [expr {$res_x - 0.23}] [expr {$ring_y0 + 0.07}] [expr {$res_x + 0.23}] $tie_y1
    name_net W[string index $name 1] m1 [expr {$res_x - 0.23}] [expr {$ring_y0 + 0.3}] [expr {$res_x + 0.23}] \
        [expr {$ring_y0 + 0.6}]

    return [dict create lane [list $lane_x0 $lane_x1] in $in_box out $out_box fb $fb_box \
        well [list [expr {$ring_x0 - 0.77}] [expr {$ring_y0 - 0.77}] [expr {$ring_x1 + 0.77}] [expr {$ring_y1 + 0.77}]]]
}

set thick_oxide {}

# C1 and C2 array
# A 4x4 checkerboard: C1 and C2 each hold two corner, four edge and two inner units, and both
# centroids fall on the array's centre.
set plate [expr {$unit_side + 1.2}]
set pitch [expr {$plate + 0.6}]
set span [expr {4 * $pitch - 0.6}]
foreach {half axis} [list C1 [expr {$plate / 4}] C2 [expr {3 * $plate / 4}]] {
    set top_stripe($half) [list [expr {$axis - $plate / 4 + 2.4}] [expr {$axis + $plate / 4 - 2.4}]]
    set bottom_stripe($half) [list [expr {$axis - $plate / 4 + 1.0}] [expr {$axis + $plate / 4 - 1.0}]]
}
set band_low {-6.7 -0.7}
set band_high [list [expr {$span + 0.7}] [expr {$span + 6.7}]]

for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch}]
        place $unit_cell [expr {$x + $plate / 2}] [expr {$y + $plate / 2}]
        set half [expr {($i + $j) % 2 ? "C2" : "C1"}]
        lappend rows($i,$half) $j
        lassign $top_stripe($half) s0 s1
        area m7 [expr {$x + $s0}] [expr {$y + 1.3}] [expr {$x + $s1}] [expr {$y + $plate - 1.3}]
        area via6 [expr {$x + $s0}] [expr {$y + 1.3}] [expr {$x + $s1}] [expr {$y + $plate - 1.3}]
        lassign $bottom_stripe($half) s0 s1
        area m4 [expr {$x + $s0}] [expr {$y + 0.5}] [expr {$x + $s1}] [expr {$y + $plate - 0.5}]
        foreach {v0 v1} [list 1.0 4.0 [expr {$plate / 2 - 1.5}] [expr {$plate / 2 + 1.5}] \
                [expr {$plate - 4.0}] [expr {$plate - 1.0}]] {
            cut 4 [expr {$x + $s0}] [expr {$y + $v0}] [expr {$x + $s1}] [expr {$y + $v1}]
        }
    }
}

# Switch column right of the array, stacked from the lower band up
set column_x [expr {$span + 5.47 + ([lindex $pass_box 2] - [lindex $pass_box 0]) / 2}]
set bottom [expr {[lindex $band_low 0] + $well_depth}]
foreach name {S1 S2 S3} {
    set cells($name) [switch_cell $name $column_x $bottom]
    set bottom [expr {[lindex [dict get $cells($name) well] 3] + 3.0 + $well_depth}]
}
if {[lindex [dict get $cells(S3) well] 3] > [lindex $band_high 1]} {
    error "the switch column is taller than the array"
}
lassign [dict get $cells(S1) lane] lane_x0 lane_x1

# Top plates: TopMetal2 spines, N1 down to the lower band and N2 up to the upper one
# A spine narrows to 3 um over the other half's units, which keeps the N1 to N2 coupling low.
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$i * $pitch}]
    set axis [expr {$x + [tcl::mathop::+ {*}$top_stripe(C1)] / 2}]
    set end [expr {[tcl::mathfunc::max {*}$rows($i,C1)] * $pitch + $plate - 1.3}]
    area m7 [expr {$axis - 1.5}] [lindex $band_low 0] [expr {$axis + 1.5}] $end
    set axis [expr {$x + [tcl::mathop::+ {*}$top_stripe(C2)] / 2}]
    set end [expr {[tcl::mathfunc::min {*}$rows($i,C2)] * $pitch + 1.3}]
    area m7 [expr {$axis - 1.5}] $end [expr {$axis + 1.5}] [lindex $band_high 1]
}
area m7 0.5 [lindex $band_low 0] $lane_x1 [lindex $band_low 1]
area m7 0.5 [lindex $band_high 0] $lane_x1 [lindex $band_high 1]
area m7 $lane_x0 [lindex $band_low 0] $lane_x1 [lindex [dict get $cells(S2) in] 3]
area m7 $lane_x0 [lindex [dict get $cells(S2) out] 1] $lane_x1 [lindex $band_high 1]
name_net N1 m7 [expr {$span / 2 - 5}] [lindex $band_low 0] [expr {$span / 2 + 5}] [lindex $band_low 1]
name_net N2 m7 [expr {$span / 2 - 5}] [lindex $band_high 0] [expr {$span / 2 + 5}] [lindex $band_high 1]

# Bottom plates: Metal4 spines, P1 down and P2 up, 3 um wide under the other half's units
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$i * $pitch}]
    set axis [expr {$x + [tcl::mathop::+ {*}$bottom_stripe(C1)] / 2}]
    set end [expr {[tcl::mathfunc::max {*}$rows($i,C1)] * $pitch + $plate - 0.5}]
    area m4 [expr {$axis - 1.5}] [lindex $band_low 0] [expr {$axis + 1.5}] $end
    set axis [expr {$x + [tcl::mathop::+ {*}$bottom_stripe(C2)] / 2}]
    set end [expr {[tcl::mathfunc::min {*}$rows($i,C2)] * $pitch + 0.5}]
    area m4 [expr {$axis - 1.5}] $end [expr {$axis + 1.5}] [lindex $band_high 1]
}
area m4 0.5 [lindex $band_low 0] [expr {$span - 0.5}] [lindex $band_low 1]
area m4 0.5 [lindex $band_high 0] [expr {$span - 0.5}] [lindex $band_high 1]
name_net P1 m4 [expr {$span / 2 - 5}] [lindex $band_low 0] [expr {$span / 2 + 5}] [lindex $band_low 1]
name_net P2 m4 [expr {$span / 2 - 5}] [lindex $band_high 0] [expr {$span / 2 + 5}] [lindex $band_high 1]

# Dummy strips: Metal5 and TopMetal1 rings around the array, on VSS
foreach {layer inner outer} {m5 0.6 2.6 m6 1.4 3.4} {
    set low [expr {-$outer}]
    set high [expr {$span + $outer}]
    area $layer $low $low $high [expr {-$inner}]
    area $layer $low [expr {$span + $inner}] $high $high
    area $layer $low $low [expr {-$inner}] $high
    area $layer [expr {$span + $inner}] $low $high $high
}
set middle [expr {$span / 2}]
area m5 -5.4 [expr {$middle - 4}] -0.6 [expr {$middle + 4}]
area m6 -5.4 [expr {$middle - 4}] -1.4 [expr {$middle + 4}]
stack -5.4 [expr {$middle - 4}] -1.6 [expr {$middle + 4}] 1 6

# Bootstrap bottom plates: FB13 joins S1 and S3, FB2 stays at S2
set fb_x0 [expr {max([lindex [dict get $cells(S1) fb] 2], [lindex [dict get $cells(S2) fb] 2], [lindex [dict get $cells(S3) fb] 2]) + 1.0}]
set fb_x1 [expr {$fb_x0 + 1.5}]
foreach name {S1 S3} {
    lassign [dict get $cells($name) fb] f0 f1 f2 f3
    area m4 $f2 $f1 $fb_x1 $f3
}
set fb_y0 [lindex [dict get $cells(S1) fb] 1]
set fb_y1 [lindex [dict get $cells(S3) fb] 3]
area m4 $fb_x0 $fb_y0 $fb_x1 $fb_y1
name_net FB13 m4 $fb_x0 [expr {($fb_y0 + $fb_y1) / 2 - 2}] $fb_x1 [expr {($fb_y0 + $fb_y1) / 2 + 2}]
name_net FB2 m4 {*}[dict get $cells(S2) fb]

# Supply and output
name_net VDD m4 {*}[dict get $cells(S1) in]
name_net VOUT m6 {*}[dict get $cells(S3) out]

# Substrate tie ring on VSS
set ring_x0 -6.6
set ring_y0 [expr {[lindex $band_low 0] - 1.2}]
set ring_x1 [expr {$fb_x1 + 1.2}]
set ring_y1 [expr {[lindex $band_high 1] + 1.2}]
box values [snap $ring_x0]um [snap $ring_y0]um [snap $ring_x1]um [snap $ring_y1]um
sg13g2::subconn_guard_draw
area m1 [expr {$ring_x0 - 0.3}] [expr {$middle - 4}] -5.4 [expr {$middle + 4}]
name_net VSS m1 [expr {$ring_x0 - 0.3}] [expr {$middle - 4}] -5.4 [expr {$middle + 4}]

# Thick-oxide marker over each whole switch well
# Magic derives ThickGateOx per cell, and the tap ring's own strip came out 0.84 um wide (TGO.f).
property MASKHINTS_THKOX {*}$thick_oxide

select top cell
lassign [box values] core_x0 core_y0 core_x1 core_y1
puts [format "core %.2f x %.2f um, %.0f um2" [expr {$core_x1 - $core_x0}] [expr {$core_y1 - $core_y0}] \
    [expr {($core_x1 - $core_x0) * ($core_y1 - $core_y0)}]]
select clear

file mkdir [file dirname $output]
gds write $output
quit -noprompt
