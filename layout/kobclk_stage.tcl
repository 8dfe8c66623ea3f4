# Layout of kobclk_stage, drawn with the kit's Magic device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kobclk_stage.tcl
# Run from the project root; writes build/layout/kobclk_stage.gds, which layout/fix_gds.py completes.

# Device sizes, as in design/kobclk_stage.sch (w total and l in um)
set size {
    pair        {w 40   l 0.13 ng 20}
    tail        {w 352  l 1.04 ng 44}
    M1          {w 64   l 0.18 ng 32}
    M2          {w 48   l 0.13 ng 24}
    cascode     {w 28   l 0.26 ng 8}
    sink        {w 20   l 0.26 ng 8}
    cross       {w 28   l 0.13 ng 4}
    cross_tail  {w 64   l 0.26 ng 8 series 2}
    Cc          {w 16.3 l 16.3}
    CG          {w 4    l 4}
    Rb          {w 0.5  l 9.5}
    Rsh         {w 0.5  l 9.2}
}

# Floor plan spacings (um)
set rail 2.0
set shared_bus 1.8
set clearance 0.3
set row_gap 0.6
set signal 0.6
set signal_space 1.2
set well_space 1.8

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

proc area {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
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

# Minimum stack centred on a point
proc post {from to x y} {
    stack $from $to [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tap {type x1 y1 x2 y2} {
    rect ${type}sd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect ${type}sc [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
}

proc label_port {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Inner net named on its metal, so that benches find it in the extracted stage
proc label_net {name layer x y} {
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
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

# One contact per strip, drains at one end of the finger and sources at the other.
# Full-length strips put about 15 fF from drain to source on M2, straight across X and G.
proc stagger {cell model nf pitch finger centre pads} {
    set contact [expr {$model eq "sg13_lv_pmos" ? "pdc" : "ndc"}]
    set diffusion [expr {$model eq "sg13_lv_pmos" ? "pdiff" : "ndiff"}]
    load $cell
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * $pitch}]
        set y [expr {$centre + ($i % 2 == 0 ? $pads : -$pads) * ($finger / 2.0 - 0.27)}]
        area [expr {$x - 0.08}] [expr {$centre - $finger / 2}] [expr {$x + 0.08}] [expr {$centre + $finger / 2}]
        erase $contact
        paint $diffusion
        area [expr {$x - 0.15}] [expr {$centre - $finger / 2}] [expr {$x + 0.15}] [expr {$centre + $finger / 2}]
        erase m1
        rect $contact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    }
    load kobclk_stage
}

# MOS placed by its channel centre. Finger strips are numbered from 0 at the
# left (right when flipped); even strips are drains. contacts: both, top or bottom.
# pads: 0 for full-length strips, 1 for drain pads on top (sources below), -1 reversed.
proc mos {name model total_w l nf x y {flip 0} {contacts both} {pads 0}} {
    global placed generated
    set finger [expr {double($total_w) / $nf}]
    set top [expr {$contacts ne "bottom"}]
    set bottom [expr {$contacts ne "top"}]
    set pitch [expr {$l + 0.38}]
    # The generator centres the cell's box, which a one-sided gate contact moves off the channel.
    set shift [expr {$contacts eq "top" ? 0.095 : ($contacts eq "bottom" ? -0.095 : 0)}]
    if {$pads == 0} {
        set cell [generate $model w $finger l $l nf $nf m 1 guard 0 topc $top botc $bottom \
            conn_gates 1 viagate 0 doports 0]
    } else {
        set key "$model $finger $l $nf $top $bottom pads $pads"
        if {![info exists generated($key)]} {
            set cell [magic::gencell_makecell sg13g2::$model w $finger l $l nf $nf m 1 guard 0 \
                topc $top botc $bottom conn_gates 1 viagate 0 viadrn 0 viasrc 0 doports 0]
            stagger $cell $model $nf $pitch $finger [expr {-$shift}] $pads
            set generated($key) $cell
        }
        set cell $generated($key)
    }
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
    set placed($name,pitch) $pitch
    set placed($name,flip) $flip
    set placed($name,pads) $pads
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

# End strip nearer to x = 0 (inner) or farther from it (outer)
proc inner_end {name} {
    set left [left_end $name]
    set right [right_end $name]
    return [expr {abs($left) < abs($right) ? $left : $right}]
}

proc outer_end {name} {
    set left [left_end $name]
    set right [right_end $name]
    return [expr {abs($left) < abs($right) ? $right : $left}]
}

proc half_height {name} {
    return [expr {$::placed($name,w) / 2.0}]
}

proc active_top {name} {
    return [expr {$::placed($name,y) + [half_height $name]}]
}

proc active_bottom {name} {
    return [expr {$::placed($name,y) - [half_height $name]}]
}

# Pad height of a padded device
proc pad_y {name kind} {
    global placed
    set side [expr {$kind eq "drain" ? $placed($name,pads) : -$placed($name,pads)}]
    return [expr {$placed($name,y) + $side * ([half_height $name] - 0.27)}]
}

# Metal2 from a device's drain or source strips to y_end, with via2 over via_y1..via_y2
proc extend {name kind y_end {via_y1 {}} {via_y2 {}}} {
    global placed
    if {$placed($name,pads) == 0} {
        set reach [expr {[half_height $name] - 0.1}]
        set from [expr {$y_end > $placed($name,y) ? $placed($name,y) + $reach : $placed($name,y) - $reach}]
    } else {
        set pad [pad_y $name $kind]
        set from [expr {$y_end > $pad ? $pad - 0.16 : $pad + 0.16}]
    }
    foreach x [strips $name $kind] {
        rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $y_end
        if {$placed($name,pads) != 0} {
            rect via1 [expr {$x - 0.1}] [expr {$pad - 0.1}] [expr {$x + 0.1}] [expr {$pad + 0.1}]
        }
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

# Metal1 tab on a one-sided gate bar, beyond the end strip at x_end; returns its via1 site
proc gate_tab {name x_end side top} {
    global placed
    set y [expr {$top ? [active_top $name] + 0.22 : [active_bottom $name] - 0.22}]
    set far [expr {$x_end + $side * 0.75}]
    rect m1 $x_end [expr {$y - 0.08}] $far [expr {$y + 0.08}]
    rect m1 [expr {$far - $side * 0.3}] [expr {$y - 0.15}] $far [expr {$y + 0.15}]
    return [list [expr {$far - $side * 0.15}] $y]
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

# Cross tail: a series chain left to right, D1 on xs at the top and the last on vss.
# Links alternate between a track below the chain and one above it, so that every
# device sends one terminal down and the other up; xs runs on a second upper track.
set stack_count [get cross_tail series]
set stack_l [get cross_tail l]
set stack_nf [get cross_tail ng]
set stack_finger [expr {double([get cross_tail w]) / $stack_nf}]
set stack_cell [cell_width $stack_nf $stack_l]
set stack_gap 1.2
set stack_pitch [expr {$stack_cell + $stack_gap}]
set low_y1 [expr {$rail + 0.5}]
set low_y2 [expr {$low_y1 + $signal}]
set stack_gate_y [expr {$low_y2 + 0.6}]
set stack_y [expr {$stack_gate_y + 0.29 + $stack_finger / 2}]
set stack_names {}
for {set i 0} {$i < $stack_count} {incr i} {
    set name stack_$i
    lappend stack_names $name
    set x [expr {($i - ($stack_count - 1) / 2.0) * $stack_pitch}]
    mos $name sg13_lv_nmos [get cross_tail w] $stack_l $stack_nf $x $stack_y 0 bottom
}
set stack_first [lindex $stack_names 0]
set stack_last [lindex $stack_names end]
set up1_y1 [expr {[active_top $stack_first] + 0.5}]
set up1_y2 [expr {$up1_y1 + $signal}]
set up2_y1 [expr {$up1_y2 + 0.45}]
set up2_y2 [expr {$up2_y1 + $signal}]

# Stack links
for {set i 0} {$i < $stack_count - 1} {incr i} {
    set upper [lindex $stack_names $i]
    set lower [lindex $stack_names [expr {$i + 1}]]
    set x1 [expr {[left_end $upper] - 0.2}]
    set x2 [expr {[right_end $lower] + 0.2}]
    if {$i % 2 == 0} {
        rect m3 $x1 $low_y1 $x2 $low_y2
        extend $upper source [expr {$low_y1 + 0.05}] [expr {$low_y1 + 0.1}] [expr {$low_y2 - 0.1}]
        extend $lower drain [expr {$low_y1 + 0.05}] [expr {$low_y1 + 0.1}] [expr {$low_y2 - 0.1}]
    } else {
        rect m3 $x1 $up1_y1 $x2 $up1_y2
        extend $upper source [expr {$up1_y2 - 0.05}] [expr {$up1_y1 + 0.1}] [expr {$up1_y2 - 0.1}]
        extend $lower drain [expr {$up1_y2 - 0.05}] [expr {$up1_y1 + 0.1}] [expr {$up1_y2 - 0.1}]
    }
}
rect m3 [expr {[left_end $stack_first] - 0.2}] $up2_y1 0.3 $up2_y2
extend $stack_first drain [expr {$up2_y2 - 0.05}] [expr {$up2_y1 + 0.1}] [expr {$up2_y2 - 0.1}]
extend $stack_last source [expr {$rail / 2 - 0.15}]

# Stack gates: the bottom bars joined on metal1, up to the vbn2 line at the left end
set stack_left [expr {[left_end $stack_first] - 0.8}]
rect m1 $stack_left [expr {$stack_gate_y - 0.15}] [expr {[right_end $stack_last] + 0.15}] [expr {$stack_gate_y + 0.15}]
post 1 3 [expr {$stack_left + 0.2}] $stack_gate_y

# Middle-low vss rail between the cross tail and the pair tail
set low_rail_y1 [expr {$up2_y2 + 0.6}]
set low_rail_y2 [expr {$low_rail_y1 + $rail}]
set low_tie_y [expr {($low_rail_y1 + $low_rail_y2) / 2}]

# Pair tail, with its sources on the middle-low rail
set tail_finger [expr {double([get tail w]) / [get tail ng]}]
set tail_y [expr {$low_rail_y2 + 0.6 + $tail_finger / 2 + 0.37}]
mos tail sg13_lv_nmos [get tail w] [get tail l] [get tail ng] 0 $tail_y
extend tail source [expr {$low_tie_y - 0.15}]

set tail_bus_y1 [expr {$tail_y + $tail_finger / 2 + 0.37 + $clearance}]
set tail_bus_y2 [expr {$tail_bus_y1 + $shared_bus}]
set pair_y [expr {$tail_bus_y2 + $clearance + $pair_finger / 2 + 0.44}]

mos pair_b_l sg13_lv_nmos [expr {[get pair w] / 2.0}] $pair_l $pair_half_nf -$pair_b_x $pair_y 1 bottom 1
mos pair_b_r sg13_lv_nmos [expr {[get pair w] / 2.0}] $pair_l $pair_half_nf $pair_b_x $pair_y 0 bottom 1
mos pair_a_l sg13_lv_nmos [expr {[get pair w] / 2.0}] $pair_l $pair_half_nf -$pair_a_x $pair_y 1 top 1
mos pair_a_r sg13_lv_nmos [expr {[get pair w] / 2.0}] $pair_l $pair_half_nf $pair_a_x $pair_y 0 top 1
mos dummy_l sg13_lv_nmos [expr {2 * $pair_finger}] $pair_l 2 -$dummy_x $pair_y 1 bottom
mos dummy_r sg13_lv_nmos [expr {2 * $pair_finger}] $pair_l 2 $dummy_x $pair_y 0 top

set pair_strip_end [expr {[right_end pair_a_r] + 0.15}]

# Tail bus, shared: tail drains in its lower half, pair sources in its upper half.
# Beyond the pair only the lower half is drawn, which keeps it clear of the gn stack.
rect m3 [expr {[left_end tail] - 0.2}] $tail_bus_y1 [expr {[right_end tail] + 0.2}] [expr {$tail_bus_y1 + 0.9}]
rect m3 [expr {-$pair_strip_end - 0.2}] $tail_bus_y1 [expr {$pair_strip_end + 0.2}] $tail_bus_y2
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

# Dummies tied to the substrate tie columns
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

# Cross pair sizes
set cross_l [get cross l]
set cross_half_nf [expr {[get cross ng] / 2}]
set cross_finger [expr {double([get cross w]) / [get cross ng]}]
set cross_cell [cell_width $cross_half_nf $cross_l]
set cross_b_x [expr {$row_gap / 2 + $cross_cell / 2}]
set cross_a_x [expr {$row_gap * 1.5 + $cross_cell * 1.5}]
set cross_half [expr {$row_gap * 1.5 + $cross_cell * 2}]

# X risers beside the cross pair, outp on the left
set riser_x [expr {$cross_half + 1.85}]

# Drain buses above the pair: outp (B drains) below outn (A drains)
set outp_bus_y1 [expr {$gate_top_y2 + 0.4}]
set outp_bus_y2 [expr {$outp_bus_y1 + $signal}]
set outn_bus_y1 [expr {$outp_bus_y2 + $signal_space}]
set outn_bus_y2 [expr {$outn_bus_y1 + $signal}]
set outp_bus_x [expr {max([right_end pair_b_r] + 0.2, $riser_x + 0.4)}]
rect m3 -$outp_bus_x $outp_bus_y1 $outp_bus_x $outp_bus_y2
rect m3 -[expr {$pair_strip_end + 0.05}] $outn_bus_y1 [expr {$pair_strip_end + 0.05}] $outn_bus_y2
foreach device {pair_b_l pair_b_r} {
    extend $device drain [expr {$outp_bus_y2 - 0.05}] [expr {$outp_bus_y1 + 0.1}] [expr {$outp_bus_y2 - 0.1}]
}
foreach device {pair_a_l pair_a_r} {
    extend $device drain [expr {$outn_bus_y2 - 0.05}] [expr {$outn_bus_y1 + 0.1}] [expr {$outn_bus_y2 - 0.1}]
}

# Cross pair: ABBA, A (XMXP, gate outn) with bottom contacts, B (XMXN, gate outp)
# with top contacts; drains down to the buses, sources up to xs
set cross_bottom_y1 [expr {$outn_bus_y2 + 0.35}]
set cross_bottom_y2 [expr {$cross_bottom_y1 + 0.3}]
set cross_y [expr {$cross_bottom_y2 + 0.14 + $cross_finger / 2}]
set cross_top_y1 [expr {$cross_y + $cross_finger / 2 + 0.14}]
set cross_top_y2 [expr {$cross_top_y1 + 0.3}]
mos cross_a_l sg13_lv_nmos [expr {[get cross w] / 2.0}] $cross_l $cross_half_nf -$cross_a_x $cross_y 0 bottom -1
mos cross_b_l sg13_lv_nmos [expr {[get cross w] / 2.0}] $cross_l $cross_half_nf -$cross_b_x $cross_y 1 top -1
mos cross_b_r sg13_lv_nmos [expr {[get cross w] / 2.0}] $cross_l $cross_half_nf $cross_b_x $cross_y 0 top -1
mos cross_a_r sg13_lv_nmos [expr {[get cross w] / 2.0}] $cross_l $cross_half_nf $cross_a_x $cross_y 1 bottom -1
foreach device {cross_a_l cross_a_r} {
    extend $device drain [expr {$outp_bus_y1 + 0.05}] [expr {$outp_bus_y1 + 0.1}] [expr {$outp_bus_y2 - 0.1}]
}
foreach device {cross_b_l cross_b_r} {
    extend $device drain [expr {$outn_bus_y1 + 0.05}] [expr {$outn_bus_y1 + 0.1}] [expr {$outn_bus_y2 - 0.1}]
}

# Cross-coupled gates: bottom line (outn) and top line (outp) to their risers
set near_drop [expr {$cross_half + 0.5}]
rect m1 [expr {-$near_drop - 0.45}] $cross_bottom_y1 [expr {$riser_x + 0.2}] $cross_bottom_y2
rect m1 [expr {-$riser_x - 0.2}] $cross_top_y1 [expr {$cross_b_x + $cross_cell / 2 + 0.3}] $cross_top_y2
foreach side {-1 1} {
    set x1 [expr {$side * $near_drop}]
    set x2 [expr {$side * ($near_drop + 0.4)}]
    rect via1 $x1 [expr {$cross_bottom_y1 + 0.05}] $x2 [expr {$cross_bottom_y2 - 0.05}]
    rect m2 [expr {$x1 - $side * 0.05}] $outn_bus_y1 [expr {$x2 + $side * 0.05}] $cross_bottom_y2
    rect via2 $x1 [expr {$outn_bus_y1 + 0.1}] $x2 [expr {$outn_bus_y2 - 0.1}]
}
post 1 4 $riser_x [expr {($cross_bottom_y1 + $cross_bottom_y2) / 2}]
post 1 4 -$riser_x [expr {($cross_top_y1 + $cross_top_y2) / 2}]

# xs bus above the cross pair, down to the cross tail on metal5 along the centre line
set xs_bus_y1 [expr {$cross_top_y2 + $clearance}]
set xs_bus_y2 [expr {$xs_bus_y1 + $shared_bus}]
rect m3 [expr {-$cross_half - 0.2}] $xs_bus_y1 [expr {$cross_half + 0.2}] $xs_bus_y2
foreach device {cross_a_l cross_b_l cross_b_r cross_a_r} {
    extend $device source [expr {$xs_bus_y1 + 0.75}] [expr {$xs_bus_y1 + 0.1}] [expr {$xs_bus_y1 + 0.7}]
}
set xs_y [expr {($xs_bus_y1 + $xs_bus_y2) / 2}]
set xs_low_y [expr {($up2_y1 + $up2_y2) / 2}]
post 3 5 0 $xs_y
post 3 5 0 $xs_low_y
rect m5 -0.2 $xs_low_y 0.2 $xs_y

# Middle vss rail with its tie strip
set middle_rail_y1 [expr {$xs_bus_y2 + $row_gap}]
set middle_rail_y2 [expr {$middle_rail_y1 + $rail}]
set middle_tie_y [expr {($middle_rail_y1 + $middle_rail_y2) / 2}]

# The tie columns reach the middle rail on metal4, clear of the tails below.
foreach side {-1 1} {
    set x [expr {$side * ($pair_tap_x1 + $pair_tap_x2) / 2}]
    stack 1 4 [expr {$x - 0.1}] [expr {$pair_y - 0.4}] [expr {$x + 0.1}] [expr {$pair_y + 0.4}]
    rect m4 [expr {$x - 0.2}] [expr {$pair_y - 0.5}] [expr {$x + 0.2}] [expr {$middle_rail_y2 - 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$middle_rail_y1 + 0.2}] [expr {$x + 0.1}] [expr {$middle_rail_y2 - 0.2}]
}

# Active inductors, centre outwards: M1, M2 (bulk on X), the cascode, the I2 sink and CG.
# G stays above the row and X below it, since any overlap couples the gyrator's two nodes.
set shunt_length [expr {[get Rsh l] + 1.22}]
set M1_finger [expr {double([get M1 w]) / [get M1 ng]}]
set M2_finger [expr {double([get M2 w]) / [get M2 ng]}]
set cascode_finger [expr {double([get cascode w]) / [get cascode ng]}]
set sink_finger [expr {double([get sink w]) / [get sink ng]}]
set row_finger [expr {max($M1_finger, $M2_finger, $cascode_finger, $sink_finger)}]
set x_bus_y1 [expr {$middle_rail_y2 + $signal_space}]
set x_bus_y2 [expr {$x_bus_y1 + $signal}]
set M2_tap_y1 [expr {$x_bus_y2 + 0.45}]
set M2_tap_y2 [expr {$M2_tap_y1 + 0.3}]
set row_y [expr {$M2_tap_y2 + 0.72 + $row_finger / 2}]
set M1_half [expr {[get M1 ng] * ([get M1 l] + 0.38) / 2 + 0.15}]
set M2_half [expr {[get M2 ng] * ([get M2 l] + 0.38) / 2 + 0.15}]
set cascode_half [expr {[get cascode ng] * ([get cascode l] + 0.38) / 2 + 0.15}]
set sink_half [expr {[get sink ng] * ([get sink l] + 0.38) / 2 + 0.15}]
set M1_x [expr {$shunt_length / 2 + 0.4 + $M1_half - 0.15}]
set M1_well_x2 [expr {$M1_x + $M1_half + 0.31}]
set M2_x [expr {$M1_well_x2 + $well_space + 0.31 + $M2_half}]
set M2_well_x1 [expr {$M2_x - $M2_half - 0.31}]
set M2_well_x2 [expr {$M2_x + $M2_half + 0.31}]
set cascode_x [expr {$M2_well_x2 + 0.9 + $cascode_half}]
set sink_x [expr {$cascode_x + $cascode_half + 0.6 + $sink_half}]
set G_y1 [expr {$row_y + $row_finger / 2 + 0.7}]
set G_y2 [expr {$G_y1 + 0.3}]
set M1_tap_y1 [expr {$row_y + $M1_finger / 2 + 0.72}]
set M1_tap_y2 [expr {$M1_tap_y1 + 0.3}]
set vdd_rail_y1 [expr {$M1_tap_y2 + 0.4}]
set vdd_rail_y2 [expr {$vdd_rail_y1 + $rail}]
set vb_y [expr {($vdd_rail_y1 + $vdd_rail_y2) / 2}]
set vcas_y1 $M2_tap_y1
set vcas_y2 $M2_tap_y2

# Shared M1 well
rect nwell [expr {-$M1_well_x2}] [expr {$row_y - $M1_finger / 2 - 0.31}] $M1_well_x2 [expr {$M1_tap_y2 + 0.3}]

foreach side {-1 1} suffix {l r} net {p n} {
    set flip [expr {$side < 0}]
    mos M1_$suffix sg13_lv_pmos [get M1 w] [get M1 l] [get M1 ng] [expr {$side * $M1_x}] $row_y $flip top -1
    mos M2_$suffix sg13_lv_pmos [get M2 w] [get M2 l] [get M2 ng] [expr {$side * $M2_x}] $row_y $flip bottom 1
    mos cascode_$suffix sg13_lv_nmos [get cascode w] [get cascode l] [get cascode ng] \
        [expr {$side * $cascode_x}] $row_y $flip bottom 1
    mos sink_$suffix sg13_lv_nmos [get sink w] [get sink l] [get sink ng] [expr {$side * $sink_x}] $row_y $flip bottom

    # M2 well and tap
    rect nwell [expr {$side * $M2_well_x1}] [expr {$M2_tap_y1 - 0.3}] [expr {$side * $M2_well_x2}] \
        [expr {[active_top M2_$suffix] + 0.31}]
    set sources [strips M2_$suffix source]
    tap n [expr {[lindex $sources 0] - $side * 0.15}] $M2_tap_y1 [expr {[lindex $sources end] + $side * 0.15}] $M2_tap_y2
    tie_strips M2_$suffix source $M2_tap_y1 $M2_tap_y2

    # X bus: M1 drains and M2 sources
    rect m3 [expr {$side * ($shunt_length / 2 - 0.85)}] $x_bus_y1 [expr {[outer_end M2_$suffix] + $side * 0.3}] $x_bus_y2
    extend M1_$suffix drain [expr {$x_bus_y1 + 0.05}] [expr {$x_bus_y1 + 0.1}] [expr {$x_bus_y2 - 0.1}]
    extend M2_$suffix source [expr {$x_bus_y1 + 0.05}] [expr {$x_bus_y1 + 0.1}] [expr {$x_bus_y2 - 0.1}]

    # Cascode source track cs$net on the X bus line: cascode sources and sink drains
    rect m3 [expr {[inner_end cascode_$suffix] - $side * 0.2}] $x_bus_y1 [expr {[outer_end sink_$suffix] + $side * 0.2}] $x_bus_y2
    extend cascode_$suffix source [expr {$x_bus_y1 + 0.05}] [expr {$x_bus_y1 + 0.1}] [expr {$x_bus_y2 - 0.1}]
    extend sink_$suffix drain [expr {$x_bus_y1 + 0.05}] [expr {$x_bus_y1 + 0.1}] [expr {$x_bus_y2 - 0.1}]
    set placed(cs$net) [list [expr {$side * ($cascode_x + $sink_x) / 2}] [expr {($x_bus_y1 + $x_bus_y2) / 2}]]

    # G stub on metal2
    set tab [gate_tab M1_$suffix [outer_end M1_$suffix] $side 1]
    set tab_x [lindex $tab 0]
    rect via1 [expr {$tab_x - 0.1}] [expr {[lindex $tab 1] - 0.1}] [expr {$tab_x + 0.1}] [expr {[lindex $tab 1] + 0.1}]
    rect m2 [expr {$tab_x - 0.15}] [expr {[lindex $tab 1] - 0.15}] [expr {$tab_x + 0.15}] $G_y2
    set G_end [expr {[outer_end sink_$suffix] + $side * 0.75}]
    rect m2 [expr {$tab_x - $side * 0.15}] $G_y1 $G_end $G_y2
    extend M2_$suffix drain [expr {$G_y1 + 0.05}]
    extend cascode_$suffix drain [expr {$G_y1 + 0.05}]

    # Sink sources to the middle rail
    extend sink_$suffix source [expr {$middle_rail_y2 - 0.5}] [expr {$middle_rail_y2 - 0.45}] [expr {$middle_rail_y2 - 0.1}]

    # M1 sources to vdd
    extend M1_$suffix source [expr {$vdd_rail_y2 - 0.05}] [expr {$vdd_rail_y1 + 0.1}] [expr {$vdd_rail_y2 - 0.1}]
    tie_strips M1_$suffix source $M1_tap_y1 $M1_tap_y2

    # vb up between the wells
    set tab [gate_tab M2_$suffix [inner_end M2_$suffix] [expr {-$side}] 0]
    set x [lindex $tab 0]
    post 1 5 $x [lindex $tab 1]
    rect m5 [expr {$x - 0.2}] [lindex $tab 1] [expr {$x + 0.2}] [expr {$vb_y + 0.25}]
    set placed(M2_$suffix,vb) $x

    # vcas from the cascode's inner tab down to its line on metal4
    set tab [gate_tab cascode_$suffix [inner_end cascode_$suffix] [expr {-$side}] 0]
    set x [lindex $tab 0]
    post 1 4 $x [lindex $tab 1]
    rect m4 [expr {$x - 0.2}] $vcas_y1 [expr {$x + 0.2}] [lindex $tab 1]
    set placed(cascode_$suffix,vcas) $x

    # Sink gate tab for vbn2
    set tab [gate_tab sink_$suffix [outer_end sink_$suffix] $side 0]
    set placed(sink_$suffix,vbn2) $tab
}
set M1_sources [lsort -real [concat [strips M1_l source] [strips M1_r source]]]
tap n [expr {[lindex $M1_sources 0] - 0.15}] $M1_tap_y1 [expr {[lindex $M1_sources end] + 0.15}] $M1_tap_y2
rect m5 [expr {$placed(M2_l,vb) - 0.2}] [expr {$vb_y - 0.25}] [expr {$placed(M2_r,vb) + 0.2}] [expr {$vb_y + 0.25}]
rect m4 [expr {$placed(cascode_l,vcas) - 0.2}] $vcas_y1 [expr {$placed(cascode_r,vcas) + 0.2}] $vcas_y2

# Rsh across X on the centre line
set shunt [generate rppd w [get Rsh w] l [get Rsh l] m 1 nx 1 bar 0 guard 0 doports 0]
set x_bus_y [expr {($x_bus_y1 + $x_bus_y2) / 2}]
box values 0 0 0 0
getcell $shunt child 0 0 parent 0 [snap $x_bus_y] 90
foreach side {-1 1} {
    set x [expr {$side * ([get Rsh l] / 2 + 0.28)}]
    via 2 [expr {$x - 0.1}] [expr {$x_bus_y - 0.1}] [expr {$x + 0.1}] [expr {$x_bus_y + 0.1}]
}

# X risers on metal4
foreach side {-1 1} bus [list [list $outp_bus_y1 $outp_bus_y2] [list $outn_bus_y1 $outn_bus_y2]] {
    set x [expr {$side * $riser_x}]
    set y1 [lindex $bus 0]
    set y2 [lindex $bus 1]
    rect m4 [expr {$x - $signal / 2}] [expr {$y1 + 0.05}] [expr {$x + $signal / 2}] [expr {$x_bus_y2 - 0.05}]
    rect via3 [expr {$x - 0.2}] [expr {$x_bus_y1 + 0.1}] [expr {$x + 0.2}] [expr {$x_bus_y2 - 0.1}]
    rect via3 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

# Coupling capacitors beside the pair, their lower edge over the top of the tail.
# Bias resistors beyond them, joined to vcm on metal4 over the tail bus.
set coupling_plate [expr {[get Cc w] + 1.2}]
set coupling_x1 [expr {$gate_stack_x2 + 0.6}]
set coupling_x [expr {$coupling_x1 + $coupling_plate / 2}]
set coupling_y [expr {$middle_rail_y1 - 0.8 - $coupling_plate / 2}]
set coupling [generate cap_cmim w [get Cc w] l [get Cc l] doports 0]
set bias_res [generate rppd w [get Rb w] l [get Rb l] m 1 nx 1 bar 0 guard 0 doports 0]
set bias_x [expr {$coupling_x1 + $coupling_plate + 1.2}]
set vcm_y1 [expr {$tail_bus_y1 + 0.2}]
set vcm_y2 [expr {$vcm_y1 + $signal}]
set vcm_y [expr {($vcm_y1 + $vcm_y2) / 2}]
set bias_end [expr {[get Rb l] / 2 + 0.28}]
set bias_y [expr {$vcm_y + $bias_end}]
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
    stack 2 4 [expr {$x - 0.1}] [expr {$vcm_y - 0.1}] [expr {$x + 0.1}] [expr {$vcm_y + 0.1}]
}
rect m4 [expr {-$bias_x - 0.3}] $vcm_y1 [expr {$bias_x + 0.3}] $vcm_y2

# Gate capacitors beyond the sinks, bottom plates on vdd
set gate_plate [expr {[get CG w] + 1.2}]
set gate_cap [generate cap_cmim w [get CG w] l [get CG l] doports 0]

# The generator leaves out the Vmim cut below its 2 um minimum, so contact the whole plate.
if {min([get CG w], [get CG l]) < 2.0} {
    load $gate_cap
    rect mimcc [expr {-[get CG w] / 2}] [expr {-[get CG l] / 2}] [expr {[get CG w] / 2}] [expr {[get CG l] / 2}]
    load kobclk_stage
}
set G_y [expr {($G_y1 + $G_y2) / 2}]
set G_stack_x [expr {$sink_x + $sink_half + 0.7}]
set gate_cap_x [expr {$G_stack_x + 0.41 + 0.6 + $gate_plate / 2}]
set vbn2_x [expr {$gate_cap_x + $gate_plate / 2 + 0.4}]
set vdd_x [expr {[lindex $M1_sources end] + 0.4}]
foreach side {-1 1} {
    set x [expr {$side * $gate_cap_x}]
    box values 0 0 0 0
    getcell $gate_cap child 0 0 parent [snap $x] [snap $G_y]
    set stack_x [expr {$side * $G_stack_x}]
    stack 2 5 [expr {$stack_x - 0.31}] [expr {$G_y - 0.31}] [expr {$stack_x + 0.31}] [expr {$G_y + 0.31}]
    rect via5 [expr {$stack_x - 0.31}] [expr {$G_y - 0.31}] [expr {$stack_x + 0.31}] [expr {$G_y + 0.31}]
    set top_plate [expr {max([get CG w] / 2 - 0.2, 0.82)}]
    rect m6 [expr {$stack_x - $side * 0.82}] [expr {$G_y - $top_plate}] [expr {$x + $side * $top_plate}] [expr {$G_y + $top_plate}]
    set plate_x [expr {$x + $side * ($gate_plate / 2 - 0.5)}]
    set plate_y [expr {$G_y + $gate_plate / 2 - 0.5}]
    stack 3 5 [expr {$plate_x - 0.2}] [expr {$plate_y - 0.2}] [expr {$plate_x + 0.2}] [expr {$plate_y + 0.2}]
    rect m3 [expr {$side * $vdd_x}] [expr {min($plate_y - 0.35, $vdd_rail_y2 - 0.3)}] [expr {$plate_x + $side * 0.3}] $vdd_rail_y2
    # With a wide M1 the plate's via sits just above the rail, so a strap joins them.
    rect m3 [expr {$plate_x - 0.3}] [expr {$vdd_rail_y1 + 0.1}] [expr {$plate_x + 0.3}] [expr {max($plate_y + 0.35, $vdd_rail_y2)}]
}

# Rails with their tie strips, and the vss straps at the edges
set half_width [expr {max($bias_x + 2.4, $vbn2_x + 1.7)}]
rect m3 -$half_width 0 $half_width $rail
rect m3 -$half_width $low_rail_y1 $half_width $low_rail_y2
rect m3 -$half_width $middle_rail_y1 $half_width $middle_rail_y2
foreach y [list [expr {$rail / 2}] $low_tie_y $middle_tie_y] {
    tap p [expr {-$half_width + 0.3}] [expr {$y - 0.15}] [expr {$half_width - 0.3}] [expr {$y + 0.15}]
    rect m2 [expr {-$half_width + 0.3}] [expr {$y - 0.15}] [expr {$half_width - 0.3}] [expr {$y + 0.15}]
    rect via1 [expr {-$half_width + 0.4}] [expr {$y - 0.1}] [expr {$half_width - 0.4}] [expr {$y + 0.1}]
    rect via2 [expr {-$half_width + 0.4}] [expr {$y - 0.1}] [expr {$half_width - 0.4}] [expr {$y + 0.1}]
}
rect m3 -$vdd_x $vdd_rail_y1 $vdd_x $vdd_rail_y2
foreach side {-1 1} {
    set x1 [expr {$side * ($half_width - 0.2)}]
    set x2 [expr {$side * ($half_width - 1.2)}]
    rect m4 $x1 0.1 $x2 [expr {$middle_rail_y2 - 0.1}]
    foreach {y1 y2} [list 0 $rail $low_rail_y1 $low_rail_y2 $middle_rail_y1 $middle_rail_y2] {
        rect via3 [expr {$x1 - $side * 0.1}] [expr {$y1 + 0.2}] [expr {$x2 + $side * 0.1}] [expr {$y2 - 0.2}]
    }
}

# Bias inputs on metal3 from the left edge
set tail_strap [gate_strap tail -1]
gate_strap tail 1
set x [strap_up $tail_strap $tail_y]
rect m3 -$half_width [expr {$tail_y - 0.25}] $x [expr {$tail_y + 0.25}]
rect m3 -$half_width [expr {$stack_gate_y - 0.25}] [expr {$vbn2_x + 0.2}] [expr {$stack_gate_y + 0.25}]
foreach side {-1 1} suffix {l r} {
    set x [lindex $placed(sink_$suffix,vbn2) 0]
    set y [lindex $placed(sink_$suffix,vbn2) 1]
    set riser [expr {$side * $vbn2_x}]
    post 1 2 $x $y
    rect m2 $x [expr {$y - 0.15}] $riser [expr {$y + 0.15}]
    post 2 4 $riser $y
    rect m4 [expr {$riser - 0.2}] [expr {$stack_gate_y - 0.25}] [expr {$riser + 0.2}] $y
    rect via3 [expr {$riser - 0.1}] [expr {$stack_gate_y - 0.15}] [expr {$riser + 0.1}] [expr {$stack_gate_y + 0.15}]
}

# Ports
label_port vss m3 -$half_width 0 [expr {-$half_width + 2}] $rail
label_port vdd m3 -$vdd_x $vdd_rail_y1 [expr {-$vdd_x + 2}] $vdd_rail_y2
label_port vtail m3 -$half_width [expr {$tail_y - 0.25}] [expr {-$half_width + 1}] [expr {$tail_y + 0.25}]
label_port vbn2 m3 -$half_width [expr {$stack_gate_y - 0.25}] [expr {-$half_width + 1}] [expr {$stack_gate_y + 0.25}]
label_port vcas m4 -0.5 $vcas_y1 0.5 $vcas_y2
label_port vcm m4 [expr {-$bias_x - 0.3}] $vcm_y1 [expr {-$bias_x + 0.7}] $vcm_y2
label_port vb m5 -0.5 [expr {$vb_y - 0.25}] 0.5 [expr {$vb_y + 0.25}]
set x_end [expr {abs([outer_end M2_l]) + 0.3}]
label_port outp m3 -$x_end $x_bus_y1 [expr {-$x_end + 1}] $x_bus_y2
label_port outn m3 [expr {$x_end - 1}] $x_bus_y1 $x_end $x_bus_y2
label_port inp m6 [expr {-$coupling_x - 1}] [expr {$coupling_y - 1}] [expr {-$coupling_x + 1}] [expr {$coupling_y + 1}]
label_port inn m6 [expr {$coupling_x - 1}] [expr {$coupling_y - 1}] [expr {$coupling_x + 1}] [expr {$coupling_y + 1}]

# Inner nets
label_net tail m3 0 [expr {($tail_bus_y1 + $tail_bus_y2) / 2}]
label_net xs m3 0 $xs_y
label_net gp m1 0 $gp_y
label_net gn m1 0 $gn_y
label_net gap m2 -$M2_x [expr {($G_y1 + $G_y2) / 2}]
label_net gan m2 $M2_x [expr {($G_y1 + $G_y2) / 2}]
label_net csp m3 {*}$placed(csp)
label_net csn m3 {*}$placed(csn)

select top cell
puts "kobclk_stage: [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/kobclk_stage.gds
quit -noprompt
