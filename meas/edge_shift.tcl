#!/usr/bin/env tclsh
# Edge shift per mV of supply ripple, kobclk against the reference inverters

source [file join [file dirname [file normalize [info script]]] kobmeas.tcl]

namespace eval edge_shift {
    variable columns {time vin vout ref_in ref_out supply}
    variable repeaters {kobclk {vin vout} ref {ref_in ref_out}}
}

proc edge_shift::edges {table column dir} {
    set times [kobmeas::crossings [dict get $table time] [dict get $table $column] $dir]
    if {![llength $times]} {
        error "$column has no [expr {$dir eq "rise" ? "rising" : "falling"}] crossings"
    }
    return $times
}

# Baseline delay and input period of one direction. Each judged input edge
# pairs with the next output edge, as in kobmeas::cycles.
proc edge_shift::timing {table input output dir from} {
    set inputs [kobmeas::between [edges $table $input $dir] $from [lindex [dict get $table time] end]]
    if {[llength $inputs] < 2} {
        error "$input has [llength $inputs] ${dir}s in the judged time, at least 2 needed"
    }
    set outputs [edges $table $output $dir]
    set delays {}
    foreach edge $inputs {
        set next [kobmeas::next_after $outputs $edge]
        if {$next ne ""} {
            lappend delays [expr {$next - $edge}]
        }
    }
    if {![llength $delays]} {
        error "$output never crosses after a judged $input edge"
    }
    set periods [lmap start [lrange $inputs 0 end-1] stop [lrange $inputs 1 end] {
        expr {$stop - $start}
    }]
    list [kobmeas::median $delays] [kobmeas::median $periods]
}

# Shift of each output edge from its input edge plus the baseline delay. The
# baseline has one output edge in the period centred there, and so must
# every run.
proc edge_shift::shifts {table input output dir from delay period} {
    set end [lindex [dict get $table time] end]
    set outputs [edges $table $output $dir]
    set shifts {}
    set windows {}
    set stray ""
    foreach edge [kobmeas::between [edges $table $input $dir] $from $end] {
        set expected [expr {$edge + $delay}]
        set window [list [expr {$expected - $period / 2.0}] [expr {$expected + $period / 2.0}]]
        if {[lindex $window 1] > $end} {
            break
        }
        lappend windows $window
        set found [kobmeas::between $outputs {*}$window]
        if {[llength $found] == 1} {
            lappend shifts [expr {[lindex $found 0] - $expected}]
        } elseif {$stray eq ""} {
            set stray [format "%d near %.3f ns" [llength $found] [expr {1e9 * $expected}]]
        }
    }
    if {![llength $windows]} {
        error "no $input $dir in the judged time"
    }

    set count [llength [kobmeas::between $outputs [lindex $windows 0 0] [lindex $windows end 1]]]
    if {$count != [llength $windows] || $stray ne ""} {
        error "$output has $count ${dir}s for [llength $windows] $input ${dir}s in the judged\
            time ($stray), where the baseline has one each"
    }
    return $shifts
}

kobmeas::run {
    lassign [kobmeas::options $argv {-dir "" -from 16e-9
        -cases {step 9e-9 20mhz 52e-9 100mhz 21e-9 300mhz 11e-9}}] options rest
    if {[llength $rest]} {
        error "unexpected argument [lindex $rest 0]"
    }
    set from [kobmeas::number [dict get $options -from] -from]
    set cases [dict get $options -cases]
    if {![llength $cases] || [llength $cases] % 2} {
        error "-cases needs pairs of a case name and its judged time"
    }
    dict for {name span} $cases {
        if {![regexp {^[a-z0-9]+$} $name]} {
            error "case name must be lower-case letters and digits, not \"$name\""
        }
        kobmeas::number $span "judged time of $name"
    }

    # baseline
    set path [file join [dict get $options -dir] ripple_none.txt]
    set table [kobmeas::read_table $path $edge_shift::columns]
    dict for {repeater signals} $edge_shift::repeaters {
        foreach dir {rise fall} {
            if {[catch {
                lassign [edge_shift::timing $table {*}$signals $dir $from] delay period
                edge_shift::shifts $table {*}$signals $dir $from $delay $period
            } message]} {
                error "$path: $message"
            }
            dict set timing $repeater $dir [list $delay $period]
        }
    }

    # ripple runs
    dict for {name span} $cases {
        set path [file join [dict get $options -dir] ripple_$name.txt]
        set table [kobmeas::read_table $path $edge_shift::columns]
        set times [dict get $table time]
        set end [lindex $times end]
        if {$end - $from < 0.999 * $span} {
            error "$path: trace ends [format %.3f [expr {1e9 * ($end - $from)}]] ns into the\
                judged time, [format %.3f [expr {1e9 * $span}]] ns needed"
        }
        set ripple [kobmeas::swing $times [dict get $table supply] $from $end]
        if {$ripple < 1e-4} {
            error "$path: supply moves [format %.4f [expr {1e3 * $ripple}]] mV, no ripple"
        }
        dict for {repeater signals} $edge_shift::repeaters {
            set shifts {}
            foreach dir {rise fall} {
                if {[catch {
                    edge_shift::shifts $table {*}$signals $dir $from {*}[dict get $timing $repeater $dir]
                } result]} {
                    error "$path: $result"
                }
                lappend shifts {*}$result
            }
            set shift [expr {[tcl::mathfunc::max {*}$shifts] - [tcl::mathfunc::min {*}$shifts]}]
            dict lappend values $repeater [expr {1e12 * $shift / (1e3 * $ripple)}]
        }
    }

    # figures, worst of each and the ratio
    set figures {}
    dict for {repeater ps_mv} $values {
        foreach name [dict keys $cases] value $ps_mv {
            lappend figures ${repeater}_${name}_ps_mv $value
        }
        set worst($repeater) [lindex [kobmeas::worst $ps_mv max] 0]
        lappend figures ${repeater}_worst_ps_mv $worst($repeater)
    }
    if {$worst(ref) <= 0} {
        error "the reference shows no edge shift, so ripple_ratio is undefined"
    }
    lappend figures ripple_ratio [expr {$worst(kobclk) / $worst(ref)}]
}
