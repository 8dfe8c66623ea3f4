# Layout of kobclk_stage, drawn with the kit's Magic device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kobclk_stage.tcl
# Run from the project root; writes build/layout/kobclk_stage.gds, which layout/fix_gds.py completes.

# Device sizes, as in design/kobclk_stage.sch (w total and l in um)
set size {
    pair        {w 40   l 0.13 ng 20}
    tail        {w 80   l 0.26 ng 20}
    M1          {w 24   l 0.18 ng 12}
    M2          {w 48   l 0.13 ng 24}
    sink        {w 16   l 0.26 ng 8}
    cross       {w 10   l 0.13 ng 2}
    cross_tail  {w 112  l 0.26 ng 56}
    Cc          {w 16.3 l 16.3}
    CG          {w 2.6  l 2.6}
    Rb          {w 0.5  l 9.5}
    Rsh         {w 0.5  l 4.6}
}

# Floor plan spacings (um)
set rail 2.0
set bus 1.0
set shared_bus 1.8
set clearance 0.3
set row_gap 0.6
set riser_x 8.0

# Fixed seed, as the kit's magicrc advises for repeatable GDS writes
random seed 4242
drc off
units microns

proc get {device key} {
    return [dict get $::size $device $key]
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

# Via from metal level to level + 1, metals grown around the cut area
proc via {level x1 y1 x2 y2 {grow 0.1}} {
    set upper [expr {$level + 1}]
    foreach metal [list m$level m$upper] {
        rect $metal [expr {min($x1, $x2) - $grow}] [expr {min($y1, $y2) - $grow}] \
            [expr {max($x1, $x2) + $grow}] [expr {max($y1, $y2) + $grow}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

proc tap {type x1 y1 x2 y2} {
    rect ${type}sd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ${type}sc [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
}

# Tie ring of 0.3 um taps whose outer edge is the box given
proc ring {type left bottom right top} {
    set x1 [expr {min($left, $right)}]
    set x2 [expr {max($left, $right)}]
    set y1 [expr {min($bottom, $top)}]
    set y2 [expr {max($bottom, $top)}]
    if {$type eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    tap $type $x1 $y1 [expr {$x1 + 0.3}] $y2
    tap $type [expr {$x2 - 0.3}] $y1 $x2 $y2
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.3}]
    tap $type $x1 [expr {$y2 - 0.3}] $x2 $y2
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# Generated cells, one per parameter set
array set generated {}
proc generate {kind args} {
    global generated
    set key "$kind $args"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return $generated($key)
}

# MOS placed by its channel centre. Finger strips are numbered from 0 at the
# left (right when flipped); even strips are drains. contacts: both, top or bottom.
proc mos {name model total_w l nf x y {flip 0} {contacts both}} {
    global placed
    set finger [expr {double($total_w) / $nf}]
    set top [expr {$contacts ne "bottom"}]
    set bottom [expr {$contacts ne "top"}]
    set cell [generate $model w $finger l $l nf $nf m 1 guard 0 topc $top botc $bottom \
        conn_gates 1 viagate 0 doports 0]
    # The generator centres the cell's box, which a one-sided gate contact moves off the channel.
    set shift [expr {$contacts eq "top" ? 0.095 : ($contacts eq "bottom" ? -0.095 : 0)}]
    box values 0 0 0 0
    if {$flip} {
        getcell $cell child 0 0 parent [snap $x] [snap [expr {$y + $shift}]] h
    } else {
        getcell $cell child 0 0 parent [snap $x] [snap [expr {$y + $shift}]]
    }
    set placed($name,x) $x
    set placed($name,y) $y
    set placed($name,nf) $nf
    set placed($name,w) $finger
    set placed($name,pitch) [expr {$l + 0.38}]
    set placed($name,flip) $flip
}

proc strip_x {name i} {
    global placed
    set offset [expr {($i - $placed($name,nf) / 2.0) * $placed($name,pitch)}]
    if {$placed($name,flip)} {set offset [expr {-$offset}]}
    return [expr {$placed($name,x) + $offset}]
}

proc strips {name kind} {
    global placed
    set found {}
    for {set i [expr {$kind eq "drain" ? 0 : 1}]} {$i <= $placed($name,nf)} {incr i 2} {
        lappend found [strip_x $name $i]
    }
    return $found
}

proc left_end {name} {
    return [expr {min([strip_x $name 0], [strip_x $name $::placed($name,nf)])}]
}

proc right_end {name} {
    return [expr {max([strip_x $name 0], [strip_x $name $::placed($name,nf)])}]
}

proc half_height {name} {
    return [expr {$::placed($name,w) / 2.0}]
}

# Metal2 from a device's drain or source strips to y_end, with via2 over via_y1..via_y2
proc extend {name kind y_end {via_y1 {}} {via_y2 {}}} {
    global placed
    set reach [expr {[half_height $name] - 0.1}]
    set from [expr {$y_end > $placed($name,y) ? $placed($name,y) + $reach : $placed($name,y) - $reach}]
    foreach x [strips $name $kind] {
        rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $y_end
        if {$via_y1 ne ""} {
            rect via2 [expr {$x - 0.1}] $via_y1 [expr {$x + 0.1}] $via_y2
        }
    }
}

# Via1 where a device's strips cross a horizontal metal1 band
proc tie_strips {name kind y1 y2} {
    foreach x [strips $name $kind] {
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

# Metal1 strap joining the top and bottom gate bars beyond one end; returns its x span
proc gate_strap {name side} {
    global placed
    set end [expr {$side < 0 ? [left_end $name] : [right_end $name]}]
    set inner [expr {$end + $side * 0.45}]
    set outer [expr {$end + $side * 0.75}]
    set bar [expr {[half_height $name] + 0.3}]
    set y $placed($name,y)
    rect m1 $inner [expr {$y - $bar}] $outer [expr {$y + $bar}]
    rect m1 $end [expr {$y + $bar - 0.16}] $outer [expr {$y + $bar}]
    rect m1 $end [expr {$y - $bar}] $outer [expr {$y - $bar + 0.16}]
    return [list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]]
}

# Via1 and via2 on a gate strap at height y, leaving metal3 there
proc strap_up {span y} {
    set x [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    stack 1 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return $x
}

proc cell_width {nf l} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# Top cell
load kobclk_stage
box values 0 0 0 0

# Input pair: ABBA halves with a dummy and a substrate tie column at each end
set pair_l [get pair l]
set pair_half_nf [expr {[get pair ng] / 2}]
set pair_finger [expr {double([get pair w]) / [get pair ng]}]
set pair_cell [cell_width $pair_half_nf $pair_l]
set dummy_cell [cell_width 2 $pair_l]
set pair_b_x [expr {$row_gap / 2 + $pair_cell / 2}]
set pair_a_x [expr {$row_gap * 1.5 + $pair_cell * 1.5}]
set dummy_x [expr {$row_gap * 2.5 + $pair_cell * 2 + $dummy_cell / 2}]
set pair_tap_x1 [expr {$dummy_x + $dummy_cell / 2 + 0.4}]
set pair_tap_x2 [expr {$pair_tap_x1 + 0.3}]
set gate_stack_x1 [expr {$pair_tap_x2 + 0.7}]
set gate_stack_x2 [expr {$gate_stack_x1 + 0.4}]

# Tail
set tail_finger [expr {double([get tail w]) / [get tail ng]}]
set tail_y [expr {$rail + 0.6 + $tail_finger / 2 + 0.37}]
mos tail sg13_lv_nmos [get tail w] [get tail l] [get tail ng] 0 $tail_y
extend tail source [expr {$rail / 2 - 0.15}]

set tail_bus_y1 [expr {$tail_y + $tail_finger / 2 + 0.37 + $clearance}]
set tail_bus_y2 [expr {$tail_bus_y1 + $shared_bus}]
set pair_y [expr {$tail_bus_y2 + $clearance + $pair_finger / 2 + 0.44}]

mos pair_b_l sg13_lv_nmos [expr {[get pair w] / 2.0}] $pair_l $pair_half_nf -$pair_b_x $pair_y 1 bottom
mos pair_b_r sg13_lv_nmos [expr {[get pair w] / 2.0}] $pair_l $pair_half_nf $pair_b_x $pair_y 0 bottom
mos pair_a_l sg13_lv_nmos [expr {[get pair w] / 2.0}] $pair_l $pair_half_nf -$pair_a_x $pair_y 1 top
mos pair_a_r sg13_lv_nmos [expr {[get pair w] / 2.0}] $pair_l $pair_half_nf $pair_a_x $pair_y 0 top
mos dummy_l sg13_lv_nmos [expr {2 * $pair_finger}] $pair_l 2 -$dummy_x $pair_y 1 bottom
mos dummy_r sg13_lv_nmos [expr {2 * $pair_finger}] $pair_l 2 $dummy_x $pair_y 0 top

set pair_strip_end [expr {[right_end pair_a_r] + 0.15}]
set bus_x [expr {max($pair_strip_end + 0.2, $riser_x + 0.7)}]

# Tail bus, shared: tail drains in its lower half, pair sources in its upper half
rect m3 [expr {min([left_end tail], -$pair_strip_end) - 0.2}] $tail_bus_y1 \
    [expr {max([right_end tail], $pair_strip_end) + 0.2}] $tail_bus_y2
extend tail drain [expr {$tail_bus_y1 + 0.75}] [expr {$tail_bus_y1 + 0.1}] [expr {$tail_bus_y1 + 0.7}]
foreach device {pair_a_l pair_b_l pair_b_r pair_a_r} {
    extend $device source [expr {$tail_bus_y2 - 0.75}] [expr {$tail_bus_y2 - 0.7}] [expr {$tail_bus_y2 - 0.1}]
}

# Pair gates: A halves (gp) on the top line, B halves (gn) on the bottom line
set gate_top_y1 [expr {$pair_y + $pair_finger / 2 + 0.14}]
set gate_top_y2 [expr {$gate_top_y1 + 0.3}]
set gate_bottom_y2 [expr {$pair_y - $pair_finger / 2 - 0.14}]
set gate_bottom_y1 [expr {$gate_bottom_y2 - 0.3}]
rect m1 -$gate_stack_x2 $gate_top_y1 $pair_strip_end $gate_top_y2
rect m1 [expr {[left_end pair_b_l] - 0.15}] $gate_bottom_y1 $gate_stack_x2 $gate_bottom_y2
set gp_y [expr {($gate_top_y1 + $gate_top_y2) / 2}]
set gn_y [expr {($gate_bottom_y1 + $gate_bottom_y2) / 2}]
stack 1 5 -$gate_stack_x2 [expr {$gp_y - 0.2}] -$gate_stack_x1 [expr {$gp_y + 0.2}]
stack 1 5 $gate_stack_x1 [expr {$gn_y - 0.2}] $gate_stack_x2 [expr {$gn_y + 0.2}]

# Dummies tied to the substrate tie columns; the columns run down to the vss rail on metal2
set column_bottom [expr {$pair_y - $pair_finger / 2 - 0.3}]
set column_top [expr {$pair_y + $pair_finger / 2 - 0.1}]
tap p -$pair_tap_x2 $column_bottom -$pair_tap_x1 $column_top
rect m1 -$pair_tap_x2 [expr {$pair_y - $pair_finger / 2 - 0.3}] [expr {[right_end dummy_l] + 0.15}] \
    [expr {$pair_y - $pair_finger / 2 + 0.3}]
set column_bottom [expr {$pair_y - $pair_finger / 2 + 0.1}]
set column_top [expr {$pair_y + $pair_finger / 2 + 0.3}]
tap p $pair_tap_x1 $column_bottom $pair_tap_x2 $column_top
rect m1 [expr {[left_end dummy_r] - 0.15}] [expr {$pair_y + $pair_finger / 2 - 0.3}] $pair_tap_x2 \
    [expr {$pair_y + $pair_finger / 2 + 0.3}]
foreach side {-1 1} {
    set x1 [expr {$side * $pair_tap_x1}]
    set x2 [expr {$side * $pair_tap_x2}]
    rect via1 [expr {$x1 + $side * 0.05}] [expr {$pair_y - 0.4}] [expr {$x2 - $side * 0.05}] [expr {$pair_y + 0.4}]
    rect m2 $x1 0.85 $x2 [expr {$pair_y + 0.5}]
}

# Drain buses above the pair: outn (A drains), then outp shared with the cross pair's outp drains
set outn_bus_y1 [expr {$gate_top_y2 + $clearance}]
set outn_bus_y2 [expr {$outn_bus_y1 + $bus}]
set outp_bus_y1 [expr {$outn_bus_y2 + 0.5}]
set outp_bus_y2 [expr {$outp_bus_y1 + $shared_bus}]
rect m3 -$bus_x $outn_bus_y1 $bus_x $outn_bus_y2
rect m3 -$bus_x $outp_bus_y1 $bus_x $outp_bus_y2
foreach device {pair_a_l pair_a_r} {
    extend $device drain [expr {$outn_bus_y2 - 0.05}] [expr {$outn_bus_y1 + 0.1}] [expr {$outn_bus_y2 - 0.1}]
}
foreach device {pair_b_l pair_b_r} {
    extend $device drain [expr {$outp_bus_y1 + 0.75}] [expr {$outp_bus_y1 + 0.1}] [expr {$outp_bus_y1 + 0.7}]
}

# Cross pair: ABBA of single fingers, A (XMXP, gate outn) with bottom contacts,
# B (XMXN, gate outp) with top contacts; its outn drain bus lies below it
set cross_l [get cross l]
set cross_half_nf [expr {[get cross ng] / 2}]
set cross_finger [expr {double([get cross w]) / [get cross ng]}]
set cross_cell [cell_width $cross_half_nf $cross_l]
set cross_outn_y1 [expr {$outp_bus_y2 + 0.5}]
set cross_outn_y2 [expr {$cross_outn_y1 + $bus}]
rect m3 -$bus_x $cross_outn_y1 $bus_x $cross_outn_y2
set cross_y [expr {$cross_outn_y2 + $clearance + $cross_finger / 2 + 0.44}]
set cross_b_x [expr {$row_gap / 2 + $cross_cell / 2}]
set cross_a_x [expr {$row_gap * 1.5 + $cross_cell * 1.5}]
set cross_half [expr {$row_gap * 1.5 + $cross_cell * 2}]
mos cross_a_l sg13_lv_nmos [expr {[get cross w] / 2.0}] $cross_l $cross_half_nf -$cross_a_x $cross_y 0 bottom
mos cross_b_l sg13_lv_nmos [expr {[get cross w] / 2.0}] $cross_l $cross_half_nf -$cross_b_x $cross_y 1 top
mos cross_b_r sg13_lv_nmos [expr {[get cross w] / 2.0}] $cross_l $cross_half_nf $cross_b_x $cross_y 0 top
mos cross_a_r sg13_lv_nmos [expr {[get cross w] / 2.0}] $cross_l $cross_half_nf $cross_a_x $cross_y 1 bottom
foreach device {cross_a_l cross_a_r} {
    extend $device drain [expr {$outp_bus_y2 - 0.75}] [expr {$outp_bus_y2 - 0.7}] [expr {$outp_bus_y2 - 0.1}]
}
foreach device {cross_b_l cross_b_r} {
    extend $device drain [expr {$cross_outn_y1 + 0.05}] [expr {$cross_outn_y1 + 0.1}] [expr {$cross_outn_y2 - 0.1}]
}

# Cross-coupled gates: the bottom line (outn) drops to the outn bus below, the
# top line (outp) drops past it to the shared outp bus
set cross_bottom_y2 [expr {$cross_y - $cross_finger / 2 - 0.14}]
set cross_bottom_y1 [expr {$cross_bottom_y2 - 0.3}]
set cross_top_y1 [expr {$cross_y + $cross_finger / 2 + 0.14}]
set cross_top_y2 [expr {$cross_top_y1 + 0.3}]
set near_drop [expr {$cross_half + 0.5}]
set far_drop [expr {$cross_half + 1.3}]
rect m1 [expr {-$near_drop - 0.45}] $cross_bottom_y1 [expr {$near_drop + 0.45}] $cross_bottom_y2
rect m1 [expr {-$far_drop - 0.45}] $cross_top_y1 [expr {$far_drop + 0.45}] $cross_top_y2
foreach side {-1 1} {
    set x1 [expr {$side * $near_drop}]
    set x2 [expr {$side * ($near_drop + 0.4)}]
    rect via1 $x1 [expr {$cross_bottom_y1 + 0.05}] $x2 [expr {$cross_bottom_y2 - 0.05}]
    rect m2 [expr {$x1 - $side * 0.05}] $cross_outn_y1 [expr {$x2 + $side * 0.05}] $cross_bottom_y2
    rect via2 $x1 [expr {$cross_outn_y1 + 0.1}] $x2 [expr {$cross_outn_y2 - 0.1}]
    set x1 [expr {$side * $far_drop}]
    set x2 [expr {$side * ($far_drop + 0.4)}]
    rect via1 $x1 [expr {$cross_top_y1 + 0.05}] $x2 [expr {$cross_top_y2 - 0.05}]
    rect m2 [expr {$x1 - $side * 0.05}] [expr {$outp_bus_y2 - 0.75}] [expr {$x2 + $side * 0.05}] $cross_top_y2
    rect via2 $x1 [expr {$outp_bus_y2 - 0.7}] $x2 [expr {$outp_bus_y2 - 0.1}]
}

# Shared xs bus: cross pair sources in its lower half, cross tail drains in its upper half
set cross_tail_finger [expr {double([get cross_tail w]) / [get cross_tail ng]}]
set xs_bus_y1 [expr {$cross_top_y2 + $clearance}]
set xs_bus_y2 [expr {$xs_bus_y1 + $shared_bus}]
set cross_tail_y [expr {$xs_bus_y2 + $clearance + $cross_tail_finger / 2 + 0.37}]
mos cross_tail sg13_lv_nmos [get cross_tail w] [get cross_tail l] [get cross_tail ng] 0 $cross_tail_y
rect m3 [expr {min([left_end cross_tail], -$cross_half) - 0.2}] $xs_bus_y1 \
    [expr {max([right_end cross_tail], $cross_half) + 0.2}] $xs_bus_y2
foreach device {cross_a_l cross_b_l cross_b_r cross_a_r} {
    extend $device source [expr {$xs_bus_y1 + 0.75}] [expr {$xs_bus_y1 + 0.1}] [expr {$xs_bus_y1 + 0.7}]
}
extend cross_tail drain [expr {$xs_bus_y2 - 0.75}] [expr {$xs_bus_y2 - 0.7}] [expr {$xs_bus_y2 - 0.1}]

# I2 sinks beside the cross tail, on the same vbn2 gate; their drains (gap, gan) on buses level with xs
set sink_cell [cell_width [get sink ng] [get sink l]]
set sink_x [expr {[right_end cross_tail] + 2.5 + ($sink_cell - 0.3) / 2}]
mos sink_l sg13_lv_nmos [get sink w] [get sink l] [get sink ng] -$sink_x $cross_tail_y 1
mos sink_r sg13_lv_nmos [get sink w] [get sink l] [get sink ng] $sink_x $cross_tail_y 0
foreach side {-1 1} {
    set tail_strap [gate_strap cross_tail $side]
    set sink_name [expr {$side < 0 ? "sink_l" : "sink_r"}]
    set inner_strap [gate_strap $sink_name [expr {-$side}]]
    set outer_strap [gate_strap $sink_name $side]
    rect m1 [lindex $tail_strap 0] [expr {$cross_tail_y - 0.15}] [lindex $inner_strap 1] [expr {$cross_tail_y + 0.15}]
    set sink_bus_x1 [expr {[left_end $sink_name] - 0.2}]
    set sink_bus_x2 [expr {[right_end $sink_name] + 0.2}]
    rect m3 $sink_bus_x1 $xs_bus_y1 $sink_bus_x2 $xs_bus_y2
    extend $sink_name drain [expr {$xs_bus_y2 - 0.75}] [expr {$xs_bus_y2 - 0.7}] [expr {$xs_bus_y2 - 0.1}]
    set placed($sink_name,outer) $outer_strap
}

# Middle vss rail with its tie strip
set middle_rail_y1 [expr {$cross_tail_y + $cross_tail_finger / 2 + 0.37 + $clearance}]
set middle_rail_y2 [expr {$middle_rail_y1 + $rail}]
set middle_tie_y [expr {($middle_rail_y1 + $middle_rail_y2) / 2}]
foreach device {cross_tail sink_l sink_r} {
    extend $device source [expr {$middle_tie_y + 0.15}]
}

# Active inductors: M2 in its own well (bulk on X) next to the centre, M1 outside it
set shunt_length [expr {[get Rsh l] + 1.22}]
set M1_finger [expr {double([get M1 w]) / [get M1 ng]}]
set M2_finger [expr {double([get M2 w]) / [get M2 ng]}]
set pmos_finger [expr {max($M1_finger, $M2_finger)}]
set x_bus_y1 [expr {$middle_rail_y2 + 0.6}]
set x_bus_y2 [expr {$x_bus_y1 + $bus}]
set ring_y1 [expr {$x_bus_y2 + 0.3}]
set pmos_y [expr {$ring_y1 + 0.3 + 0.35 + $pmos_finger / 2 + 0.37}]
set ring_y2 [expr {$pmos_y + $pmos_finger / 2 + 0.37 + 0.35 + 0.3}]
set M2_ring_x1 [expr {$shunt_length / 2 + 1.5}]
set M2_x [expr {$M2_ring_x1 + 1.4 - 0.15 + [cell_width [get M2 ng] [get M2 l]] / 2}]
set M2_ring_x2 [expr {$M2_ring_x1 + 2.8 + [get M2 ng] * ([get M2 l] + 0.38)}]
set M1_ring_x1 [expr {$M2_ring_x2 + 2.8}]
set M1_x [expr {$M1_ring_x1 + 1.4 - 0.15 + [cell_width [get M1 ng] [get M1 l]] / 2}]
set M1_ring_x2 [expr {$M1_ring_x1 + 2.8 + [get M1 ng] * ([get M1 l] + 0.38)}]
set gap_bus_y1 [expr {$ring_y2 + $clearance}]
set gap_bus_y2 [expr {$gap_bus_y1 + $bus}]
set vdd_rail_y1 [expr {$gap_bus_y2 + 0.5}]
set vdd_rail_y2 [expr {$vdd_rail_y1 + $rail}]

foreach side {-1 1} suffix {l r} {
    set flip [expr {$side < 0}]
    mos M2_$suffix sg13_lv_pmos [get M2 w] [get M2 l] [get M2 ng] [expr {$side * $M2_x}] $pmos_y $flip
    mos M1_$suffix sg13_lv_pmos [get M1 w] [get M1 l] [get M1 ng] [expr {$side * $M1_x}] $pmos_y $flip
    ring n [expr {$side * $M2_ring_x1}] $ring_y1 [expr {$side * $M2_ring_x2}] $ring_y2
    ring n [expr {$side * $M1_ring_x1}] $ring_y1 [expr {$side * $M1_ring_x2}] $ring_y2

    # X bus under both devices; M2 sources and its ring on it, M1 drains
    rect m3 [expr {$side * ($shunt_length / 2 - 0.85)}] $x_bus_y1 [expr {$side * $M1_ring_x2}] $x_bus_y2
    extend M2_$suffix source [expr {$x_bus_y1 + 0.05}] [expr {$x_bus_y1 + 0.1}] [expr {$x_bus_y2 - 0.1}]
    tie_strips M2_$suffix source $ring_y1 [expr {$ring_y1 + 0.3}]
    extend M1_$suffix drain [expr {$x_bus_y1 + 0.05}] [expr {$x_bus_y1 + 0.1}] [expr {$x_bus_y2 - 0.1}]

    # G bus above M2: its drains, M1's gate from the strap nearer M2, and the I2 sink's riser
    set inner_M1 [gate_strap M1_$suffix [expr {-$side}]]
    gate_strap M1_$suffix $side
    set gate_x [strap_up $inner_M1 $pmos_y]
    rect m2 [expr {$gate_x - 0.2}] $pmos_y [expr {$gate_x + 0.2}] $gap_bus_y2
    rect via2 [expr {$gate_x - 0.1}] [expr {$gap_bus_y1 + 0.1}] [expr {$gate_x + 0.1}] [expr {$gap_bus_y2 - 0.1}]
    set gap_bus_end [expr {max(abs($gate_x) + 0.3, $sink_x + 0.6)}]
    rect m3 [expr {$side * ($M2_ring_x1 + 0.3)}] $gap_bus_y1 [expr {$side * $gap_bus_end}] $gap_bus_y2
    extend M2_$suffix drain [expr {$gap_bus_y2 - 0.05}] [expr {$gap_bus_y1 + 0.1}] [expr {$gap_bus_y2 - 0.1}]
    set riser [expr {$side * $sink_x}]
    rect m4 [expr {$riser - 0.5}] [expr {$xs_bus_y1 + 0.1}] [expr {$riser + 0.5}] [expr {$gap_bus_y2 - 0.1}]
    rect via3 [expr {$riser - 0.4}] [expr {$xs_bus_y1 + 0.2}] [expr {$riser + 0.4}] [expr {$xs_bus_y2 - 0.2}]
    rect via3 [expr {$riser - 0.4}] [expr {$gap_bus_y1 + 0.2}] [expr {$riser + 0.4}] [expr {$gap_bus_y2 - 0.2}]

    # M1 sources up to the vdd rail, its ring tied where they cross it
    extend M1_$suffix source [expr {$vdd_rail_y2 - 0.05}] [expr {$vdd_rail_y1 + 0.1}] [expr {$vdd_rail_y2 - 0.1}]
    tie_strips M1_$suffix source [expr {$ring_y2 - 0.3}] $ring_y2

    # vb from the M2 strap nearer the centre
    set inner_M2 [gate_strap M2_$suffix [expr {-$side}]]
    gate_strap M2_$suffix $side
    set placed(M2_$suffix,vb) [strap_up $inner_M2 $pmos_y]
}
rect m3 $placed(M2_l,vb) [expr {$pmos_y - 0.25}] $placed(M2_r,vb) [expr {$pmos_y + 0.25}]

# Rsh across X on the centre line
set shunt [generate rppd w [get Rsh w] l [get Rsh l] m 1 nx 1 bar 0 guard 0 doports 0]
set x_bus_y [expr {($x_bus_y1 + $x_bus_y2) / 2}]
box values 0 0 0 0
getcell $shunt child 0 0 parent 0 [snap $x_bus_y] 90
foreach side {-1 1} {
    set x [expr {$side * ([get Rsh l] / 2 + 0.28)}]
    via 2 [expr {$x - 0.1}] [expr {$x_bus_y - 0.1}] [expr {$x + 0.1}] [expr {$x_bus_y + 0.1}]
}

# X risers: outp on the left, outn on the right
foreach side {-1 1} own [list [list $outp_bus_y1 $outp_bus_y2] [list $outn_bus_y1 $outn_bus_y2 $cross_outn_y1 $cross_outn_y2]] {
    set x [expr {$side * $riser_x}]
    rect m4 [expr {$x - 0.5}] [expr {$outn_bus_y1 + 0.1}] [expr {$x + 0.5}] [expr {$x_bus_y2 - 0.1}]
    rect via3 [expr {$x - 0.4}] [expr {$x_bus_y1 + 0.2}] [expr {$x + 0.4}] [expr {$x_bus_y2 - 0.2}]
    foreach {y1 y2} $own {
        rect via3 [expr {$x - 0.4}] [expr {$y1 + 0.2}] [expr {$x + 0.4}] [expr {$y2 - 0.2}]
    }
}

# Coupling capacitors and bias resistors, mirrored at the inputs
set coupling_plate [expr {[get Cc w] + 1.2}]
set coupling_x1 [expr {$gate_stack_x2 + 0.6}]
set coupling_x [expr {$coupling_x1 + $coupling_plate / 2}]
set coupling_y [expr {max($pair_y, $rail + 0.6 + $coupling_plate / 2)}]
set coupling [generate cap_cmim w [get Cc w] l [get Cc l] doports 0]
set bias_res [generate rppd w [get Rb w] l [get Rb l] m 1 nx 1 bar 0 guard 0 doports 0]
set bias_x [expr {$coupling_x1 + $coupling_plate + 1.2}]
set vcm_y1 [expr {$rail + 0.25}]
set vcm_y2 [expr {$vcm_y1 + 0.5}]
set bias_y [expr {$vcm_y2 + 0.6 + [get Rb l] / 2 + 0.61}]
set bias_end [expr {[get Rb l] / 2 + 0.28}]
foreach side {-1 1} gate_y [list $gp_y $gn_y] {
    box values 0 0 0 0
    getcell $coupling child 0 0 parent [snap [expr {$side * $coupling_x}]] [snap $coupling_y]
    rect m5 [expr {$side * ($gate_stack_x1 - 0.1)}] [expr {$gate_y - 0.3}] [expr {$side * $coupling_x1}] [expr {$gate_y + 0.3}]
    box values 0 0 0 0
    getcell $bias_res child 0 0 parent [snap [expr {$side * $bias_x}]] [snap $bias_y]
    set x [expr {$side * $bias_x}]
    set top [expr {$bias_y + $bias_end}]
    stack 2 5 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$top + 0.1}]
    rect m5 $x [expr {$top - 0.3}] [expr {$side * ($coupling_x1 + $coupling_plate)}] [expr {$top + 0.3}]
    set bottom [expr {$bias_y - $bias_end}]
    via 2 [expr {$x - 0.1}] [expr {$bottom - 0.1}] [expr {$x + 0.1}] [expr {$bottom + 0.1}]
    rect m3 [expr {$x - 0.3}] $vcm_y1 [expr {$x + 0.3}] [expr {$bottom + 0.2}]
}
rect m3 [expr {-$bias_x - 0.3}] $vcm_y1 [expr {$bias_x + 0.3}] $vcm_y2

# Gate capacitors over the middle rail: bottom plate on vss, top plate to the G riser
set gate_plate [expr {[get CG w] + 1.2}]
set gate_cap [generate cap_cmim w [get CG w] l [get CG l] doports 0]
set gate_cap_x [expr {$sink_x + 0.9 + 1.0 + $gate_plate / 2}]
set gate_cap_y [expr {($middle_rail_y1 + $middle_rail_y2) / 2}]
foreach side {-1 1} {
    set x [expr {$side * $gate_cap_x}]
    box values 0 0 0 0
    getcell $gate_cap child 0 0 parent [snap $x] [snap $gate_cap_y]
    stack 3 5 [expr {$x - 0.3}] [expr {$gate_cap_y - 0.3}] [expr {$x + 0.3}] [expr {$gate_cap_y + 0.3}]
    set riser [expr {$side * $sink_x}]
    set top_plate [expr {[get CG w] / 2 - 0.2}]
    rect m6 [expr {$riser - $side * 0.9}] [expr {$gate_cap_y - $top_plate}] $x [expr {$gate_cap_y + $top_plate}]
    rect m5 [expr {$riser - 0.41}] [expr {$gate_cap_y - 0.41}] [expr {$riser + 0.41}] [expr {$gate_cap_y + 0.9}]
    rect via5 [expr {$riser - 0.31}] [expr {$gate_cap_y - 0.31}] [expr {$riser + 0.31}] [expr {$gate_cap_y + 0.31}]
    via 4 [expr {$riser - 0.1}] [expr {$gate_cap_y + 0.6}] [expr {$riser + 0.1}] [expr {$gate_cap_y + 0.8}]
}

# Rails, bottom and middle vss tie strips, and the vss straps at the edges
set half_width [expr {max($bias_x + 2.4, $M1_ring_x2 + 1.5, $gate_cap_x + $gate_plate / 2 + 1.5,
    [right_end sink_r] + 2.5)}]
rect m3 -$half_width 0 $half_width $rail
foreach y [list [expr {$rail / 2}] $middle_tie_y] {
    tap p [expr {-$half_width + 0.3}] [expr {$y - 0.15}] [expr {$half_width - 0.3}] [expr {$y + 0.15}]
    rect m2 [expr {-$half_width + 0.3}] [expr {$y - 0.15}] [expr {$half_width - 0.3}] [expr {$y + 0.15}]
    rect via1 [expr {-$half_width + 0.4}] [expr {$y - 0.1}] [expr {$half_width - 0.4}] [expr {$y + 0.1}]
    rect via2 [expr {-$half_width + 0.4}] [expr {$y - 0.1}] [expr {$half_width - 0.4}] [expr {$y + 0.1}]
}
rect m3 -$half_width $middle_rail_y1 $half_width $middle_rail_y2
rect m3 -$half_width $vdd_rail_y1 $half_width $vdd_rail_y2
foreach side {-1 1} {
    set x1 [expr {$side * ($half_width - 0.2)}]
    set x2 [expr {$side * ($half_width - 1.2)}]
    rect m4 $x1 0.1 $x2 [expr {$middle_rail_y2 - 0.1}]
    rect via3 [expr {$x1 - $side * 0.1}] 0.2 [expr {$x2 + $side * 0.1}] [expr {$rail - 0.2}]
    rect via3 [expr {$x1 - $side * 0.1}] [expr {$middle_rail_y1 + 0.2}] [expr {$x2 + $side * 0.1}] [expr {$middle_rail_y2 - 0.2}]
}

# Bias inputs brought to the left edge on metal3
set tail_strap [gate_strap tail -1]
gate_strap tail 1
set x [strap_up $tail_strap $tail_y]
rect m3 -$half_width [expr {$tail_y - 0.25}] $x [expr {$tail_y + 0.25}]
set x [strap_up $placed(sink_l,outer) $cross_tail_y]
rect m3 -$half_width [expr {$cross_tail_y - 0.25}] $x [expr {$cross_tail_y + 0.25}]

# Ports
label_port vss m3 -$half_width 0 [expr {-$half_width + 2}] $rail
label_port vdd m3 -$half_width $vdd_rail_y1 [expr {-$half_width + 2}] $vdd_rail_y2
label_port vtail m3 -$half_width [expr {$tail_y - 0.25}] [expr {-$half_width + 1}] [expr {$tail_y + 0.25}]
label_port vbn2 m3 -$half_width [expr {$cross_tail_y - 0.25}] [expr {-$half_width + 1}] [expr {$cross_tail_y + 0.25}]
label_port vcm m3 [expr {-$bias_x - 0.3}] $vcm_y1 [expr {-$bias_x + 0.7}] $vcm_y2
label_port vb m3 -0.5 [expr {$pmos_y - 0.25}] 0.5 [expr {$pmos_y + 0.25}]
label_port outp m3 [expr {-$M1_ring_x2}] $x_bus_y1 [expr {-$M1_ring_x2 + 1}] $x_bus_y2
label_port outn m3 [expr {$M1_ring_x2 - 1}] $x_bus_y1 $M1_ring_x2 $x_bus_y2
label_port inp m6 [expr {-$coupling_x - 1}] [expr {$coupling_y - 1}] [expr {-$coupling_x + 1}] [expr {$coupling_y + 1}]
label_port inn m6 [expr {$coupling_x - 1}] [expr {$coupling_y - 1}] [expr {$coupling_x + 1}] [expr {$coupling_y + 1}]

select top cell
puts "kobclk_stage: [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/kobclk_stage.gds
quit -noprompt
