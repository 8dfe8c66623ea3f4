# Netlist reading and parameter calculation for the kobclk inductor model

namespace eval kobmodel {
    variable pi [expr {acos(-1)}]

    # PSP op-point values read from every lone copy
    variable op_names {ids gm gds gmb cdd cdg cds cdb cgd cgg cgs cgb csd csg css csb
        cbd cbg cbs cbb cgsol cgdol cjs cjd}

    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
}

# Numbers

proc kobmodel::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set word [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $word -> mantissa suffix]} {
        error "\"$text\" is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    # A unit may follow the scale (10ff, 5kohm), as in SPICE.
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "\"$text\" has an unknown scale \"$suffix\""
}

# Netlists

# Subcircuits of a SPICE file as a dict: name -> {ports {...} elements {...}}.
# Each element is a dict of name, nodes, model (x lines only), value (r and c
# lines only) and params. Top-level elements go under the name "".
proc kobmodel::read_netlist {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)"
    }
    set text [read $channel]
    close $channel

    # join continuation lines, keeping the first line number of each card
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        # Magic marks floating nets with an inline comment (C140 a b 22f $ **FLOATING).
        set line [string trim [regsub {\s[$;].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path: line $number: continuation with nothing before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set circuits [dict create "" [dict create ports {} elements {}]]
    set current ""
    set skipping 0
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set key [string tolower [lindex $words 0]]
        if {$skipping} {
            if {$key eq ".endc"} {
                set skipping 0
            }
            continue
        }
        switch -glob -- $key {
            .subckt {
                if {$current ne ""} {
                    error "$path: line $number: .subckt inside [lindex $current 0]"
                }
                set current [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                dict set circuits $current [dict create ports $ports elements {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$path: line $number: .ends without .subckt"
                }
                set current ""
            }
            .control {
                set skipping 1
            }
            .* {}
            default {
                if {[catch {set element [parse_element $words]} message]} {
                    error "$path: line $number: $message"
                }
                dict with circuits $current {
                    lappend elements $element
                }
            }
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    return $circuits
}

proc kobmodel::parse_element {words} {
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    set params [dict create]
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend plain $word
        }
    }
    set element [dict create name $name kind $kind params $params model "" value ""]
    switch -- $kind {
        x {
            if {[llength $plain] < 2} {
                error "subcircuit instance $name has no nodes"
            }
            dict set element nodes [lrange $plain 0 end-1]
            dict set element model [lindex $plain end]
        }
        c - r {
            if {[llength $plain] != 3} {
                error "$name needs two nodes and a value"
            }
            dict set element nodes [lrange $plain 0 1]
            dict set element value [spice_number [lindex $plain 2]]
        }
        default {
            dict set element nodes [lrange $plain 0 1]
        }
    }
    return $element
}

proc kobmodel::subckt {circuits name} {
    if {![dict exists $circuits $name]} {
        error "no subcircuit $name (found: [join [lsort [dict keys $circuits]] {, }])"
    }
    dict get $circuits $name
}

# Instances of a model in a circuit, by instance name
proc kobmodel::instances {circuit model} {
    set found {}
    foreach element [dict get $circuit elements] {
        if {[dict get $element kind] eq "x" && [string equal -nocase [dict get $element model] $model]} {
            lappend found $element
        }
    }
    return $found
}

proc kobmodel::instance {circuit model name} {
    foreach element [instances $circuit $model] {
        if {[string equal -nocase [dict get $element name] $name]} {
            return $element
        }
    }
    error "no instance $name of $model"
}

# Port name -> net of an instance
proc kobmodel::port_map {circuits element} {
    set ports [dict get [subckt $circuits [dict get $element model]] ports]
    set nodes [dict get $element nodes]
    if {[llength $ports] != [llength $nodes]} {
        error "[dict get $element name] has [llength $nodes] nodes, [dict get $element model] has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    return $map
}

# Stage devices

# MOS devices of the stage by role and side (p for outp, n for outn). The roles
# are found from the nets alone, because extraction renumbers the devices and
# names the inner nets of the sink and the cross tail as it likes. The cross
# tail is a series stack, {cross_tail 1} at xs down to the one on vss.
proc kobmodel::stage_devices {circuit} {
    variable mos_models
    set sides {outp p outn n gap p gan n gn p gp n}
    set roles [dict create]
    set pending {}
    foreach element [dict get $circuit elements] {
        if {[dict get $element kind] ne "x" || [dict get $element model] ni $mos_models} {
            continue
        }
        lassign [dict get $element nodes] d g s b
        set pmos [expr {[dict get $element model] eq "sg13_lv_pmos"}]
        set ends [list $d $s]
        set role ""
        set side ""
        if {$d eq $g && $g eq $s} {
            continue
        } elseif {$pmos && $g in {gap gan} && "vdd" in $ends} {
            set role m1
            set side [dict get $sides $g]
        } elseif {$pmos && $g eq "vb"} {
            set role m2
            set side [expr {"outp" in $ends ? "p" : ("outn" in $ends ? "n" : "")}]
        } elseif {!$pmos && $g in {gp gn}} {
            set role pair
            set side [dict get $sides $g]
        } elseif {!$pmos && $g eq "vcas" && ("gap" in $ends || "gan" in $ends)} {
            set role cascode
            set side [expr {"gap" in $ends ? "p" : "n"}]
        } elseif {!$pmos && $g in {outp outn} && "xs" in $ends} {
            set role cross
            set side [expr {"outp" in $ends ? "p" : "n"}]
        } elseif {!$pmos && $g eq "vbn2"} {
            lappend pending $element
            continue
        } elseif {!$pmos && $g eq "vtail"} {
            set role tail
        }
        set roles [take_role $roles $element $role $side]
    }

    # sinks below the cascodes
    foreach side {p n} g {gap gan} {
        if {![dict exists $roles [list cascode $side]]} {
            continue
        }
        set ends [channel_ends [dict get $roles [list cascode $side]]]
        set inner [lindex [lsearch -all -inline -not -exact $ends $g] 0]
        if {$inner in {"" vss}} {
            continue
        }
        foreach element $pending {
            set ends [channel_ends $element]
            if {$inner in $ends && "vss" in $ends} {
                set roles [take_role $roles $element sink $side]
                set pending [lsearch -all -inline -not -exact $pending $element]
            }
        }
    }

    # cross tail, from xs down to vss
    set net xs
    set index 0
    while {$net ne "vss"} {
        set below {}
        foreach element $pending {
            if {$net in [channel_ends $element]} {
                lappend below $element
            }
        }
        if {![llength $below]} {
            break
        }
        if {[llength $below] > 1} {
            error "the cross tail branches at $net: [join [lmap element $below {dict get $element name}] {, }]"
        }
        set element [lindex $below 0]
        set roles [take_role $roles $element cross_tail [incr index]]
        set pending [lsearch -all -inline -not -exact $pending $element]
        lassign [dict get $element nodes] d g s b
        set net [expr {$d eq $net ? $s : $d}]
    }
    if {$index && $net ne "vss"} {
        error "the cross tail ends on $net, not on vss"
    }

    foreach element $pending {
        set roles [take_role $roles $element "" ""]
    }
    foreach key {{m1 p} {m1 n} {m2 p} {m2 n} {pair p} {pair n} {cascode p} {cascode n} {sink p} {sink n}
            {cross p} {cross n} tail {cross_tail 1}} {
        if {![dict exists $roles $key]} {
            error "the stage has no device for $key"
        }
    }
    return $roles
}

proc kobmodel::channel_ends {element} {
    lassign [dict get $element nodes] d g s
    list $d $s
}

proc kobmodel::take_role {roles element role side} {
    if {$role eq "" || ($role ni {tail cross_tail} && $side eq "")} {
        error "device [dict get $element name] ([join [dict get $element nodes]]) has no role in the stage"
    }
    set key [string trim "$role $side"]
    if {[dict exists $roles $key]} {
        error "two devices take the role $key: [dict get $roles $key name] and [dict get $element name]"
    }
    dict set roles $key $element
}

# A MOS line in its usual orientation (NMOS drain above its source, PMOS below),
# so that the op-point values name drain and source as they work. Junction
# areas and perimeters go with their terminals.
proc kobmodel::orient {element voltages} {
    lassign [dict get $element nodes] d g s b
    foreach node [list $d $s] {
        if {![dict exists $voltages $node]} {
            error "no voltage for net $node of [dict get $element name]"
        }
    }
    set pmos [expr {[dict get $element model] eq "sg13_lv_pmos"}]
    set vd [dict get $voltages $d]
    set vs [dict get $voltages $s]
    if {$pmos ? $vd > $vs : $vd < $vs} {
        dict set element nodes [list $s $g $d $b]
        set params [dict get $element params]
        foreach {one other} {ad as pd ps} {
            set first [expr {[dict exists $params $one] ? [dict get $params $one] : ""}]
            set second [expr {[dict exists $params $other] ? [dict get $params $other] : ""}]
            dict unset params $one
            dict unset params $other
            if {$second ne ""} {dict set params $one $second}
            if {$first ne ""} {dict set params $other $first}
        }
        dict set element params $params
    }
    return $element
}

# Small-signal sums

# Capacitance into the terminals of one device that sit on a node, when that
# node moves by 1 V and the others by their sign (1, -1 or 0; -1 for the
# opposite side of a differential node). op holds the PSP op-point values,
# where cxy = -dQx/dVy and cxx = dQx/dVx. Overlap and junction capacitances
# lie between their two terminals.
proc kobmodel::node_capacitance {op node terminals signs} {
    set index {d 0 g 1 s 2 b 3}
    set on {}
    set moves {}
    foreach terminal {d g s b} net $terminals {
        lappend on [expr {$net eq $node}]
        lappend moves [expr {$net eq $node ? 1.0 : ([dict exists $signs $net] ? double([dict get $signs $net]) : 0.0)}]
    }
    set total 0.0
    foreach x {d g s b} {
        if {![lindex $on [dict get $index $x]]} {
            continue
        }
        foreach y {d g s b} {
            set value [dict get $op c$x$y]
            set move [lindex $moves [dict get $index $y]]
            set total [expr {$total + ($x eq $y ? $value * $move : -$value * $move)}]
        }
    }
    foreach {x y name} {g s cgsol g d cgdol s b cjs d b cjd} {
        set value [dict get $op $name]
        set vx [lindex $moves [dict get $index $x]]
        set vy [lindex $moves [dict get $index $y]]
        if {[lindex $on [dict get $index $x]]} {
            set total [expr {$total + $value * ($vx - $vy)}]
        }
        if {[lindex $on [dict get $index $y]]} {
            set total [expr {$total + $value * ($vy - $vx)}]
        }
    }
    return $total
}

# Conductance into the drain or source of one device on a node, in the same frame
proc kobmodel::node_conductance {op node terminals signs} {
    set moves [dict create]
    foreach terminal {d g s b} net $terminals {
        dict set moves $terminal [expr {$net eq $node ? 1.0 : ([dict exists $signs $net] ? double([dict get $signs $net]) : 0.0)}]
    }
    set share [expr {([lindex $terminals 0] eq $node) - ([lindex $terminals 2] eq $node)}]
    set vs [dict get $moves s]
    set current [expr {[dict get $op gm] * ([dict get $moves g] - $vs)
        + [dict get $op gds] * ([dict get $moves d] - $vs)
        + [dict get $op gmb] * ([dict get $moves b] - $vs)}]
    return [expr {$share * $current}]
}

# Wiring capacitance on a net from a list of C elements. A capacitor to the
# opposite side of a differential net counts twice; one to the net itself
# counts nothing.
proc kobmodel::wiring_capacitance {elements net {opposite ""}} {
    set total 0.0
    foreach element $elements {
        if {[dict get $element kind] ne "c"} {
            continue
        }
        lassign [dict get $element nodes] a b
        if {$a ne $net && $b ne $net} {
            continue
        }
        set other [expr {$a eq $net ? $b : $a}]
        set weight [expr {$other eq $net ? 0 : ($other eq $opposite ? 2 : 1)}]
        set total [expr {$total + $weight * [dict get $element value]}]
    }
    return $total
}

# Capacitance of the C elements between two nets
proc kobmodel::between {elements a b} {
    set total 0.0
    foreach element $elements {
        if {[dict get $element kind] eq "c" && [lsort [dict get $element nodes]] eq [lsort [list $a $b]]} {
            set total [expr {$total + [dict get $element value]}]
        }
    }
    return $total
}

# Inductor

# Ou and Ferreira, equations 1 and 2, with cg every capacitance at G. With
# M2's bulk on its source (body "source") its body transconductance has no
# voltage to act on; with the bulk on a quiet rail (body "rail") it adds to gm2.
# Two terms that their small-signal model leaves out are kept, because each
# moves the peak by 1 to 3 %:
# - M2's gds also carries X's voltage into G and takes G's voltage off M1, so
#   gm1 gm2 becomes (gm1 - gds2)(gm2 + gds2);
# - cxg, the part of cg that couples G to X (M1's gate to drain, M2's drain
#   junction in the X well), lets X move G in phase, so M1 gives back a current
#   in phase with X. The loss cxg (gm1 - gm2 - 2 gds2) / cg joins equation 2,
#   and cxg^2 / cg comes off C at X.
proc kobmodel::inductor {cg gm1 gm2 gmbs2 gds1 gds2 {body source} {cxg 0.0}} {
    foreach {name value} [list cg $cg gm1 $gm1 gm2 $gm2 gmbs2 $gmbs2 gds1 $gds1 gds2 $gds2 cxg $cxg] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$name must be a number, not \"$value\""
        }
    }
    foreach {name value} [list cg $cg gm1 $gm1 gm2 $gm2] {
        if {!($value > 0)} {
            error "$name must be positive, not $value"
        }
    }
    foreach {name value} [list gmbs2 $gmbs2 gds1 $gds1 gds2 $gds2 cxg $cxg] {
        if {$value < 0} {
            error "$name must not be negative, not $value"
        }
    }
    if {$cxg >= $cg} {
        error "cxg ($cxg) must be a part of cg ($cg)"
    }
    if {$gds2 >= $gm1} {
        error "gds2 ($gds2) must be below gm1 ($gm1)"
    }
    switch -- $body {
        source {set body_gain 0.0}
        rail {set body_gain [expr {$gmbs2 / $gm2}]}
        default {error "body must be source or rail, not \"$body\""}
    }
    set gm2_eff [expr {$gm2 * (1.0 + $body_gain)}]
    set lp [expr {$cg / (($gm1 - $gds2) * ($gm2_eff + $gds2))}]
    set coupling [expr {$cxg * ($gm1 - $gm2_eff - 2.0 * $gds2) / $cg}]
    set rp [expr {1.0 / ($gm2_eff + $gds2 + $gds1 + $coupling)}]
    dict create lp $lp rp $rp coupling $coupling dc [expr {-$cxg * $cxg / $cg}]
}

proc kobmodel::resonance {l c} {
    variable pi
    expr {1.0 / (2.0 * $pi * sqrt($l * $c))}
}

# Logs

# Values printed by ngspice as "name = number" (or "name = real,imag"). Every
# name asked for must be there once and be a number.
proc kobmodel::read_printed {path names} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)"
    }
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set values [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "$path: no value printed for $name"
        }
        set parts [split [dict get $found $key] ,]
        foreach part $parts {
            if {![string is double -strict $part] || $part != $part} {
                error "$path: $name = [dict get $found $key] is not a number"
            }
        }
        dict set values $name [expr {[llength $parts] == 1 ? double([lindex $parts 0]) : [lmap part $parts {expr {double($part)}}]}]
    }
    return $values
}
