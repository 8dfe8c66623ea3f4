#!/usr/bin/env tclsh
# Model bench: the inductor model's chain against the repeater at one corner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here params.tcl]
source [file join $root meas kobmeas.tcl]

namespace eval bench {
    variable codes {0 8 15}
    variable stages {s1 s2 ld ld2}
    variable sweep {dec 100 0.2e9 8e9}
    variable f_passive 1.25e9
    variable pi [expr {acos(-1)}]
    # wall-clock seconds of every ngspice run so far, for the tuning table's times
    variable ngspice_seconds 0.0
}

# Running ngspice

proc bench::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# An error line voids the run, as in signoff's own decks. Messages go to their own
# file, since on a shared stream they can land inside a printed number.
proc bench::ngspice {deck} {
    variable ngspice_seconds
    set log [file rootname $deck].log
    set messages [file rootname $deck].err
    set start [clock microseconds]
    catch {exec stdbuf -oL ngspice -b $deck > $log 2> $messages}
    set ngspice_seconds [expr {$ngspice_seconds + ([clock microseconds] - $start) / 1e6}]
    set text ""
    foreach path [list $log $messages] {
        set channel [open $path r]
        append text [read $channel]
        close $channel
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|Timestep too small|no such (vector|variable)|Unable to open|[Uu]ndefined parameter|unknown parameter|is not a valid .* line, ignored|Too (few|many) parameters} $line]} {
            error "[file tail $deck]: ngspice: [string trim $line] (see $log)"
        }
    }
    if {![regexp {No. of Data Rows} $text]} {
        error "[file tail $deck]: ngspice ran no analysis (see $log)"
    }
    return $log
}

# Circuit

# Net of a block -> node of the rig, for a block under a parent whose nets are
# already mapped
proc bench::net_map {circuits instance parent_map prefix} {
    set circuit [kobmodel::subckt $circuits [dict get $instance model]]
    set ports [kobmodel::port_map $circuits $instance]
    set map [dict create]
    set nets [dict get $circuit ports]
    foreach element [dict get $circuit elements] {
        lappend nets {*}[dict get $element nodes]
    }
    foreach net $nets {
        if {[dict exists $ports $net]} {
            set outer [dict get $ports $net]
            dict set map $net [expr {[dict exists $parent_map $outer] ? [dict get $parent_map $outer] : $outer}]
        } else {
            dict set map $net $prefix$net
        }
    }
    return $map
}

proc bench::mapped {element map} {
    dict set element nodes [lmap net [dict get $element nodes] {
        expr {[dict exists $map $net] ? [dict get $map $net] : $net}
    }]
}

# The first element of a kit model whose nets are exactly these, in any order
proc bench::passive {circuit model nets} {
    foreach element [kobmodel::instances $circuit $model] {
        if {[lsort [lrange [dict get $element nodes] 0 1]] eq [lsort $nets]} {
            return $element
        }
    }
    error "no $model between [join $nets { and }]"
}

# CML devices by role and half: a is the device that gp drives, b the one gn drives
proc bench::cml_devices {circuit} {
    set roles [dict create]
    foreach element [kobmodel::instances $circuit sg13_lv_nmos] {
        lassign [dict get $element nodes] d g s b
        switch -- $g {
            gp {set key {pair a}}
            gn {set key {pair b}}
            vtailc {set key tail}
            default {error "CML device [dict get $element name] ([join [dict get $element nodes]]) has no role"}
        }
        if {[dict exists $roles $key]} {
            error "two CML devices take the role $key"
        }
        dict set roles $key $element
    }
    foreach key {{pair a} {pair b} tail} {
        if {![dict exists $roles $key]} {
            error "the CML has no device for $key"
        }
    }
    return $roles
}

# Blocks of the rig with their devices, passives and C elements on rig nodes
proc bench::circuit {netlist} {
    variable stages
    global root
    set cells [kobmodel::read_netlist $netlist]
    set top [kobmodel::read_netlist [file join $root design kobclk.spice]]
    set rig [kobmodel::read_netlist [file join $root bench rig.spice]]
    set circuits [dict merge $cells $top]

    set rig_top [kobmodel::subckt $rig ""]
    set rig_map [dict create vss 0 gnd 0]
    set kobclk_map [net_map $circuits [kobmodel::instance $rig_top kobclk xdut] $rig_map xdut.]
    set load_map [net_map $circuits [kobmodel::instance $rig_top kobclk xload] $rig_map xload.]
    set kobclk [kobmodel::subckt $circuits kobclk]
    set stage [kobmodel::subckt $circuits kobclk_stage]
    set cml [kobmodel::subckt $circuits kobclk_cml]

    # the next repeater's two stages are the model's ld and ld2
    set maps [dict create]
    foreach name {s1 s2} instance {xs1 xs2} {
        dict set maps $name [net_map $circuits [kobmodel::instance $kobclk kobclk_stage $instance] $kobclk_map xdut.$instance.]
    }
    foreach name {ld ld2} instance {xs1 xs2} {
        dict set maps $name [net_map $circuits [kobmodel::instance $kobclk kobclk_stage $instance] $load_map xload.$instance.]
    }
    dict set maps cml [net_map $circuits [kobmodel::instance $kobclk kobclk_cml xc] $kobclk_map xdut.xc.]

    set blocks [dict create]
    set wiring {}
    set stage_roles [kobmodel::stage_devices $stage]
    foreach name $stages {
        set map [dict get $maps $name]
        set devices [dict map {key element} $stage_roles {mapped $element $map}]
        set passives [dict create \
            cc [list [mapped [passive $stage cap_cmim {inn gn}] $map] [list [dict get $map gn] 1]] \
            rb [list [mapped [passive $stage rppd {gn vcm}] $map] [list [dict get $map gn] 1]] \
            cg [list [mapped [passive $stage cap_cmim {gap vdd}] $map] [list [dict get $map gap] 1]] \
            rsh [list [mapped [passive $stage rppd {outp outn}] $map] [list [dict get $map outp] 1 [dict get $map outn] -1]]]
        dict set blocks $name [dict create map $map devices $devices passives $passives]
        foreach element [dict get $stage elements] {
            if {[dict get $element kind] eq "c"} {
                lappend wiring [mapped $element $map]
            }
        }
    }
    set map [dict get $maps cml]
    dict set blocks cml [dict create map $map \
        devices [dict map {key element} [cml_devices $cml] {mapped $element $map}] \
        passives [dict create \
            cc [list [mapped [passive $cml cap_cmim {inp gp}] $map] [list [dict get $map gp] 1]] \
            rb [list [mapped [passive $cml rppd {gp vcm}] $map] [list [dict get $map gp] 1]] \
            rd [list [mapped [passive $cml rppd {sp tail}] $map] [list [dict get $map sp] 1]] \
            rl [list [mapped [passive $cml rppd {outn vdd}] $map] [list [dict get $map outn] 1]]]]
    foreach element [dict get $cml elements] {
        if {[dict get $element kind] eq "c"} {
            lappend wiring [mapped $element $map]
        }
    }

    # The tops of both repeaters and the rig add wire loads and M2's well junctions.
    set outer {}
    foreach map [list $kobclk_map $load_map] {
        foreach element [dict get $kobclk elements] {
            if {[dict get $element kind] eq "x" && [dict exists $circuits [dict get $element model]]} {
                continue
            }
            lappend outer [mapped $element $map]
        }
    }
    foreach element [dict get $rig_top elements] {
        if {[dict get $element kind] in {c x} && !([dict get $element kind] eq "x" && [dict exists $circuits [dict get $element model]])} {
            lappend outer [mapped $element $rig_map]
        }
    }
    set junctions [dict create]
    foreach element $outer {
        switch -- [dict get $element kind] {
            c {lappend wiring $element}
            x {
                set node [lindex [dict get $element nodes] 0]
                dict set junctions $node [list $element [list $node 1]]
            }
        }
    }
    dict create blocks $blocks wiring $wiring junctions $junctions
}

# Rig nodes that a lone copy sits on
proc bench::nodes_of {circuit} {
    set nodes {}
    dict for {name block} [dict get $circuit blocks] {
        set elements [dict values [dict get $block devices]]
        foreach spec [dict values [dict get $block passives]] {
            lappend elements [lindex $spec 0]
        }
        foreach element $elements {
            foreach node [dict get $element nodes] {
                if {$node ne "0" && $node ni $nodes} {
                    lappend nodes $node
                }
            }
        }
    }
    foreach spec [dict values [dict get $circuit junctions]] {
        foreach node [dict get [lindex $spec 0] nodes] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# Transistor chain: operating point, gain and stage 1's admittance at X

# With admittance 0 the deck runs the operating point and the gain only, and with
# gain 0 the operating point alone.
proc bench::rig_deck {circuit codes {gain 1} {admittance 1}} {
    variable sweep
    global root env
    set map [dict get $circuit blocks s1 map]
    set xp [dict get $map outp]
    set xn [dict get $map outn]
    set lines [list "* kobclk model bench: the repeater at codes [join $codes {, }]" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root bench rig.spice]" "" \
        "vdd vdd 0 {vdd}" "vsp sp 0 dc 0 ac 0.5" "vsn sn 0 dc 0 ac -0.5" "" \
        "* test current into stage 1's X, off for the gain" \
        "iyp 0 $xp dc 0 ac 0" "iyn 0 $xn dc 0 ac 0" "" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "foreach code $codes" \
        "  .include [file join $root bench set_code.ctl]" "  op" "  echo code \$code"]
    set nodes [nodes_of $circuit]
    for {set first 0} {$first < [llength $nodes]} {incr first 6} {
        lappend lines "  print [join [lmap node [lrange $nodes $first $first+5] {string cat v( $node )}]]"
    }
    if {$gain} {
        lappend lines "  ac $sweep" \
            "  let gdb = db(v(outp) - v(outn))" \
            "  let g1db = db(v([dict get $map outp]) - v([dict get $map outn]))" \
            "  let g2db = db(v([dict get $circuit blocks s2 map outp]) - v([dict get $circuit blocks s2 map outn]))" \
            "  wrdata gain_code{\$code}.txt gdb g1db g2db"
    }
    if {$admittance} {
        lappend lines "  alter vsp acmag = 0" "  alter vsn acmag = 0" \
        "  alter iyp acmag = 1" "  alter iyn acmag = -1" \
        "  ac $sweep" \
        "  let yr = real(1 / v($xp))" "  let yi = imag(1 / v($xp))" \
        "  wrdata y_code{\$code}.txt yr yi" \
        "  alter vsp acmag = 0.5" "  alter vsn acmag = -0.5" \
        "  alter iyp acmag = 0" "  alter iyn acmag = 0"
    }
    lappend lines "end" ".endc" ".end"
    join $lines \n
}

# Node voltages per code from the rig's log
proc bench::read_voltages {log nodes codes} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set sections [dict create]
    set code ""
    foreach line [split $text \n] {
        if {[regexp {^code (\d+)\s*$} $line -> code]} {
            continue
        }
        if {$code ne ""} {
            dict append sections $code $line\n
        }
    }
    set voltages [dict create]
    foreach code $codes {
        if {![dict exists $sections $code]} {
            error "$log: no operating point printed for code $code"
        }
        set path [file join [file dirname $log] op_code$code.txt]
        write $path [dict get $sections $code]
        set values [kobmodel::read_printed $path [lmap node $nodes {string cat v( $node )}]]
        dict for {name value} $values {
            dict set voltages $code [string range $name 2 end-1] $value
        }
    }
    return $voltages
}

# Side deck

proc bench::side_node {code node} {
    if {$node eq "0"} {
        return 0
    }
    return "c${code}_[string map {. _ # _} $node]"
}

proc bench::params_text {element} {
    join [lmap {key value} [dict get $element params] {string cat $key = $value}]
}

# Lone copies of every MOS of the blocks at the repeater's node voltages, with
# M2's bulk on its source as drawn, and lone copies of the passives that the
# model needs, each driven by its own AC source. Returns the deck and what to
# read from its log.
proc bench::side_deck {circuit voltages} {
    variable f_passive
    variable stages
    global env
    set lines [list "* kobclk model bench: lone copies at the repeater's node voltages" \
        ".include $env(SIGNOFF_HEADER)" ""]
    set probes {}
    set reads [dict create]
    set count 0
    foreach code [dict keys $voltages] {
        set held [dict merge [dict create 0 0.0] [dict get $voltages $code]]
        set placed {}
        dict for {block info} [dict get $circuit blocks] {
            lappend lines "* code $code, $block"
            dict for {key element} [dict get $info devices] {
                set element [kobmodel::orient $element $held]
                lassign [dict get $element nodes] d g s b
                if {[lindex $key 0] eq "m2"} {
                    set b $s
                }
                set nets [list $d $g $s $b]
                set name "x${code}_${block}_[string tolower [dict get $element name]]"
                foreach node $nets {
                    set side [side_node $code $node]
                    if {$side ne "0" && $side ni $placed} {
                        lappend placed $side
                        lappend lines "v$side $side 0 [dict get $held $node]"
                    }
                }
                lappend lines "$name [join [lmap node $nets {side_node $code $node}]] [dict get $element model] [params_text $element]"
                set device "@n.$name.n[dict get $element model]"
                lappend probes [lmap param $kobmodel::op_names {string cat $device \[ $param \]}]
                dict set reads $code $block devices $key [dict create device $device nets $nets]
            }

            set passives [dict get $info passives]
            if {$block in $stages} {
                set x [dict get $info map outp]
                if {[dict exists $circuit junctions $x]} {
                    dict set passives well [dict get $circuit junctions $x]
                }
            }
            dict for {kind spec} $passives {
                lassign $spec element drive
                incr count
                set nodes {}
                set source ""
                set index 0
                foreach node [dict get $element nodes] {
                    set sign [expr {[dict exists $drive $node] ? [dict get $drive $node] : 0}]
                    set side q${count}_$index
                    lappend lines "vq${count}_$index $side 0 dc [dict get $held $node] ac $sign"
                    if {$sign == 1} {
                        set source vq${count}_$index
                    }
                    lappend nodes $side
                    incr index
                }
                lappend lines "xq$count [join $nodes] [dict get $element model] [params_text $element]"
                dict set reads $code $block passives $kind [list gq$count bq$count $source]
            }
        }
    }
    lappend lines "" ".control" "set num_threads=1" "op"
    foreach probe $probes {
        lappend lines "print [join $probe]"
    }
    lappend lines "ac lin 1 $f_passive $f_passive"
    dict for {code blocks} $reads {
        dict for {block read} $blocks {
            dict for {kind names} [dict get $read passives] {
                lassign $names g b source
                lappend lines "let $g = real(-i($source))" "let $b = imag(-i($source))" "print $g $b"
            }
        }
    }
    lappend lines ".endc" ".end"
    list [join $lines \n] $reads
}

# Op-point values and passive admittances per code and block
proc bench::read_side {log reads} {
    variable f_passive
    variable pi
    set omega [expr {2 * $pi * $f_passive}]
    set names {}
    dict for {code blocks} $reads {
        dict for {block read} $blocks {
            dict for {key probe} [dict get $read devices] {
                foreach param $kobmodel::op_names {
                    lappend names "[dict get $probe device]\[$param\]"
                }
            }
            dict for {kind passive} [dict get $read passives] {
                lappend names {*}[lrange $passive 0 1]
            }
        }
    }
    set values [kobmodel::read_printed $log $names]
    set side [dict create]
    dict for {code blocks} $reads {
        dict for {block read} $blocks {
            dict for {key probe} [dict get $read devices] {
                set op [dict create]
                foreach param $kobmodel::op_names {
                    dict set op $param [dict get $values "[dict get $probe device]\[$param\]"]
                }
                dict set side $code $block devices $key [dict create op $op nets [dict get $probe nets]]
            }
            dict for {kind passive} [dict get $read passives] {
                lassign $passive g b
                dict set side $code $block passives $kind [dict create \
                    g [dict get $values $g] c [expr {[dict get $values $b] / $omega}]]
            }
        }
    }
    return $side
}

# One side deck per code: ngspice finds each printed device by a search of all of
# them, so one deck for every code takes about 16 times as long per code.
proc bench::side_values {circuit voltages dir} {
    set side [dict create]
    dict for {code held} $voltages {
        lassign [side_deck $circuit [dict create $code $held]] deck reads
        set log [ngspice [write [file join $dir side_code$code.sp] $deck]]
        set side [dict merge $side [read_side $log $reads]]
    }
    return $side
}

# Parameters

proc bench::sum_devices {devices what node signs} {
    set total 0.0
    dict for {key device} $devices {
        set total [expr {$total + [kobmodel::$what [dict get $device op] $node [dict get $device nets] $signs]}]
    }
    return $total
}

proc bench::mean {a b} {
    expr {($a + $b) / 2.0}
}

# Per-side model values of one tuned stage, averaged over its two halves. A
# half is named by its X; its pair device has its gate on the other side's
# input net and its inductor its own G.
proc bench::stage_params {circuit side block} {
    set map [dict get $circuit blocks $block map]
    set devices [dict get $side devices]
    set passives [dict get $side passives]
    set wiring [dict get $circuit wiring]
    set halves {}
    foreach half {p n} other {n p} gate {gn gp} gate_other {gp gn} g {gap gan} g_other {gan gap} {
        foreach name {gate gate_other g g_other} {
            set $name [dict get $map [set $name]]
        }
        set x [dict get $map out$half]
        set x_other [dict get $map out$other]
        set m1 [dict get $devices [list m1 $half] op]
        set m2 [dict get $devices [list m2 $half] op]
        set pair [dict get $devices [list pair $half] op]
        set cross [dict get $devices [list cross $half] op]

        # C and G at X
        set cx_total [expr {[sum_devices $devices node_capacitance $x [list $x_other -1]]
            + [kobmodel::wiring_capacitance $wiring $x $x_other] + [dict get $passives rsh c]}]
        set gx_total [sum_devices $devices node_conductance $x [list $x_other -1]]
        if {[dict exists $passives well]} {
            set cx_total [expr {$cx_total + [dict get $passives well c]}]
            set gx_total [expr {$gx_total + [dict get $passives well g]}]
        }

        # C at G, and the part of it that X drives
        set cg_devices [sum_devices $devices node_capacitance $g [list $g_other -1]]
        set cg_total [expr {$cg_devices + [kobmodel::wiring_capacitance $wiring $g $g_other] + [dict get $passives cg c]}]
        set cg_riding [sum_devices $devices node_capacitance $g [list $g_other -1 $x 1 $x_other -1]]
        set cxg [expr {$cg_devices - $cg_riding + [kobmodel::between $wiring $g $x]}]

        # C at the pair's gate, and the part of it that couples to X
        set cgate_total [expr {[sum_devices $devices node_capacitance $gate [list $gate_other -1]]
            + [kobmodel::wiring_capacitance $wiring $gate $gate_other] + [dict get $passives rb c]}]
        set cgx [expr {[dict get $pair cgd] + [dict get $pair cgdol] + [kobmodel::between $wiring $gate $x]}]

        set inductor [kobmodel::inductor $cg_total [dict get $m1 gm] [dict get $m2 gm] \
            [dict get $m2 gmb] [dict get $m1 gds] [dict get $m2 gds] source $cxg]
        set cp [dict get $inductor dc]
        foreach role {m1 m2} {
            set device [dict get $devices [list $role $half]]
            set cp [expr {$cp + [kobmodel::node_capacitance [dict get $device op] $x [dict get $device nets] [list $x_other -1]]}]
        }

        # What is left at X once the inductor, Rsh and the cross pair's gm are taken out
        set gout [expr {$gx_total - [dict get $m2 gm] - [dict get $m2 gds] - [dict get $m1 gds] + [dict get $cross gm]}]

        lappend halves [dict create \
            cc [dict get $passives cc c] rb [expr {1.0 / [dict get $passives rb g]}] \
            cin [expr {$cgate_total - $cgx}] cgx $cgx \
            gm [dict get $pair gm] itail [dict get $devices tail op ids] gout $gout \
            cx [expr {$cx_total + [dict get $inductor dc] - $cp - $cgx}] \
            lp [dict get $inductor lp] rp [dict get $inductor rp] cp $cp imax [expr {abs([dict get $m1 ids])}] \
            rsh [expr {2.0 / [dict get $passives rsh g]}] \
            gmx [dict get $cross gm] ix [dict get $devices {cross_tail 1} op ids] \
            cx_total [expr {$cx_total + [dict get $inductor dc]}] cg_total $cg_total cxg $cxg \
            gm1 [dict get $m1 gm] gm2 [dict get $m2 gm] gmbs2 [dict get $m2 gmb]]
    }
    lassign $halves p n
    dict map {key value} $p {mean $value [dict get $n $key]}
}

proc bench::cml_params {circuit side} {
    set map [dict get $circuit blocks cml map]
    set devices [dict get $side devices]
    set passives [dict get $side passives]
    set wiring [dict get $circuit wiring]
    set halves {}
    foreach half {a b} gate {gp gn} gate_other {gn gp} source {sp sn} source_other {sn sp} drain {outn outp} drain_other {outp outn} {
        foreach name {gate gate_other source source_other drain drain_other} {
            set $name [dict get $map [set $name]]
        }
        set pair [dict get $devices [list pair $half] op]
        set cgs [expr {[dict get $pair cgs] + [dict get $pair cgsol]}]
        set cgx [expr {[dict get $pair cgd] + [dict get $pair cgdol]}]
        set cgate [expr {[sum_devices $devices node_capacitance $gate [list $gate_other -1]]
            + [kobmodel::wiring_capacitance $wiring $gate $gate_other] + [dict get $passives rb c]}]
        set csource [expr {[sum_devices $devices node_capacitance $source [list $source_other -1]]
            + [dict get $passives rd c]}]
        set cdrain [expr {[sum_devices $devices node_capacitance $drain [list $drain_other -1]]
            + [dict get $passives rl c]}]
        lappend halves [dict create \
            cc [dict get $passives cc c] rb [expr {1.0 / [dict get $passives rb g]}] \
            cin [expr {$cgate - $cgs - $cgx}] cgs $cgs cgx $cgx \
            gm [dict get $pair gm] gmb [dict get $pair gmb] gds [dict get $pair gds] \
            itail [dict get $devices tail op ids] \
            rd [expr {1.0 / [dict get $passives rd g]}] cs [expr {$csource - $cgs}] \
            rl [expr {1.0 / [dict get $passives rl g]}] cl [expr {$cdrain - $cgx}]]
    }
    lassign $halves a b
    dict map {key value} $a {mean $value [dict get $b $key]}
}

# Every value of the model chain at one code
proc bench::code_params {circuit side code} {
    variable stages
    set params [dict create]
    foreach block $stages {
        dict set params $block [stage_params $circuit [dict get $side $code $block] $block]
    }
    dict set params cml [cml_params $circuit [dict get $side $code cml]]
    dict set params wire_c [kobmodel::wiring_capacitance [dict get $circuit wiring] outp outn]
    return $params
}

# Model chain

# With admittance 0 the deck runs the gain alone.
proc bench::model_deck {code params {admittance 1}} {
    variable sweep
    variable stages
    global root
    set lines [list "* kobclk model bench: the model chain at code $code" \
        ".control" "pre_osdi [file join $root build model kobclk_ai.osdi]" ".endc" ""]
    set names {cc rb cin cgx gm itail gout cx lp rp cp imax rsh gmx ix}
    foreach block $stages {
        lappend lines ".param [join [lmap name $names {format %s_%s=%.6e $block $name [dict get $params $block $name]}]]"
    }
    set cml_names {cc rb cin cgs cgx gm gmb gds itail rd cs rl cl}
    lappend lines ".param [join [lmap name $cml_names {format cml_%s=%.6e $name [dict get $params cml $name]}]]" \
        [format ".param wire_c=%.6e" [dict get $params wire_c]] \
        ".include [file join $root model kobclk_model.spice]" "" \
        "vsp sp 0 dc 0 ac 0.5" "vsn sn 0 dc 0 ac -0.5" "rsp sp inp 50" "rsn sn inn 50" \
        "xm inp inn outp outn kobclk_model" \
        "iyp 0 xm.o1p dc 0 ac 0" "iyn 0 xm.o1n dc 0 ac 0" "" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "ac $sweep" "let gdb = db(v(outp) - v(outn))" "let g1db = db(v(xm.o1p) - v(xm.o1n))" \
        "let g2db = db(v(xm.o2p) - v(xm.o2n))" "wrdata model_gain_code$code.txt gdb g1db g2db"
    if {$admittance} {
        lappend lines "alter vsp acmag = 0" "alter vsn acmag = 0" "alter iyp acmag = 1" "alter iyn acmag = -1" \
            "ac $sweep" "let yr = real(1 / v(xm.o1p))" "let yi = imag(1 / v(xm.o1p))" \
            "wrdata model_y_code$code.txt yr yi"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Admittance at X as Im(Y)/omega = C - 1/(omega^2 L), fitted over an octave
# either side of the peak. Returns C and L.
proc bench::fit_admittance {path fpeak} {
    variable pi
    set table [kobmeas::read_table $path {frequency yr yi}]
    set s1 0.0; set sx 0.0; set sxx 0.0; set sy 0.0; set sxy 0.0
    foreach f [dict get $table frequency] b [dict get $table yi] {
        if {$f < $fpeak / 2.0 || $f > $fpeak * 2.0} {
            continue
        }
        set omega [expr {2 * $pi * $f}]
        set x [expr {-1.0 / ($omega * $omega)}]
        set y [expr {$b / $omega}]
        set s1 [expr {$s1 + 1}]
        set sx [expr {$sx + $x}]
        set sxx [expr {$sxx + $x * $x}]
        set sy [expr {$sy + $y}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$s1 < 3} {
        error "$path: fewer than 3 points within an octave of [format %.3g $fpeak] Hz"
    }
    set determinant [expr {$s1 * $sxx - $sx * $sx}]
    set inverse_l [expr {($s1 * $sxy - $sx * $sy) / $determinant}]
    set c [expr {($sy - $inverse_l * $sx) / $s1}]
    list $c [expr {1.0 / $inverse_l}]
}

proc bench::peak {path} {
    set table [kobmeas::read_table $path {frequency gdb}]
    if {[catch {kobmeas::peak [dict get $table frequency] [dict get $table gdb] 0} peak]} {
        error "$path: $peak"
    }
    dict get $peak fpeak
}

# Main

proc bench::main {} {
    variable codes
    variable stages
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists env($name)]} {
            error "$name is not set: run the bench from signoff"
        }
    }
    if {![file exists [file join $root build model kobclk_ai.osdi]]} {
        error "build/model/kobclk_ai.osdi is missing: make model"
    }
    set dir $env(SIGNOFF_DIR)
    set circuit [circuit $env(SIGNOFF_NETLIST)]
    cd $dir

    # repeater
    set log [ngspice [write [file join $dir rig.sp] [rig_deck $circuit $codes]]]
    set voltages [read_voltages $log [nodes_of $circuit] $codes]

    # lone copies
    set side [side_values $circuit $voltages $dir]

    set figures {}
    set errors {}
    set table {}
    foreach code $codes {
        set params [code_params $circuit $side $code]
        ngspice [write [file join $dir model_code$code.sp] [model_deck $code $params]]

        # C at stage 1's X, with stage 2's input through its Cc
        set s2 [dict get $params s2]
        set input [expr {[dict get $s2 cin] + [dict get $s2 cgx]}]
        set cx [expr {[dict get $params s1 cx_total] + [dict get $s2 cc] * $input / ([dict get $s2 cc] + $input)}]

        set fpeak_stage [peak [file join $dir gain_code$code.txt]]
        set fpeak_model [peak [file join $dir model_gain_code$code.txt]]
        lassign [fit_admittance [file join $dir y_code$code.txt] $fpeak_stage] cy_stage l_stage
        lassign [fit_admittance [file join $dir model_y_code$code.txt] $fpeak_model] cy_model l_model
        set error [expr {100.0 * ($fpeak_model / $fpeak_stage - 1.0)}]
        lappend errors [expr {abs($error)}]
        lappend figures fpeak_model_ghz_code$code [expr {$fpeak_model / 1e9}] \
            fpeak_stage_ghz_code$code [expr {$fpeak_stage / 1e9}] \
            cx_model_ff_code$code [expr {$cx * 1e15}] \
            imyw_model_ff_code$code [expr {$cy_model * 1e15}] \
            imyw_stage_ff_code$code [expr {$cy_stage * 1e15}]

        # Every value of the model, for a look by hand
        dict set params s1 l_fit_model $l_model
        dict set params s1 l_fit_stage $l_stage
        foreach block [list {*}$stages cml] {
            dict for {name value} [dict get $params $block] {
                lappend table [format "%-5s %-6s %-12s %.6g" $code $block $name $value]
            }
        }
    }
    write [file join $dir model_params.txt] [join [list "code  block  value        SI" {*}$table] \n]
    lappend figures fpeak_error_pct [tcl::mathfunc::max {*}$errors]
}

# The tuning table sources these procedures without running the bench.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    kobmeas::run {bench::main}
}
