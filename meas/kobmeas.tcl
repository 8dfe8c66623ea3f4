# Measurement procedures for the kobclk ngspice testbenches

namespace eval kobmeas {}

# Tables

# Read a wrdata file written with wr_singlescale and wr_vecnames. The first
# column is the sweep scale and must not decrease.
proc kobmeas::read_table {path {columns {}} {minimum 2}} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)"
    }
    set text [read $channel]
    close $channel

    set names {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows 0
    set line 0
    foreach record [split $text \n] {
        incr line
        set fields [regexp -all -inline {\S+} $record]
        if {![llength $fields]} {
            continue
        }

        # header
        if {![llength $names]} {
            foreach name $fields {
                if {[regexp $number $name]} {
                    error "$path: line $line: header of column names expected, found \"$name\""
                }
                if {$name in $names} {
                    error "$path: column $name appears twice"
                }
                lappend names $name
            }
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            error "$path: line $line has [llength $fields] fields, the header has [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: line $line: \"$field\" is not a number"
            }
            lappend data($index) [expr {double($field)}]
            incr index
        }
        if {$rows && [lindex $data(0) end] < [lindex $data(0) end-1]} {
            error "$path: line $line: [lindex $names 0] decreases"
        }
        incr rows
    }

    if {![llength $names]} {
        error "$path: file is empty"
    }
    if {$rows < $minimum} {
        error "$path: $rows data rows, at least $minimum needed"
    }
    foreach column $columns {
        if {$column ni $names} {
            error "$path: no column $column (columns: [join $names {, }])"
        }
    }
    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $data($index)
        incr index
    }
    return $table
}

# Interpolation

proc kobmeas::interp {xs ys x} {
    set index [lsearch -sorted -increasing -real -bisect $xs $x]
    if {$index < 0 || $x > [lindex $xs end]} {
        error "[format %g $x] lies outside [format %g [lindex $xs 0]] .. [format %g [lindex $xs end]]"
    }
    if {$index == [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

proc kobmeas::logs {freqs} {
    lmap f $freqs {
        if {$f <= 0} {
            error "frequency [format %g $f] is not positive"
        }
        expr {log10($f)}
    }
}

proc kobmeas::gain_at {freqs gdb f} {
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "[format %g $f] Hz lies outside the sweep\
            [format %g [lindex $freqs 0]] .. [format %g [lindex $freqs end]] Hz"
    }
    interp [logs $freqs] $gdb [expr {log10($f)}]
}

# Resonance

proc kobmeas::peak {freqs gdb {with_q 1}} {
    set xs [logs $freqs]
    set top [lindex [worst $gdb max] 1]
    if {$top == 0 || $top == [llength $gdb] - 1} {
        error "gain peaks at the sweep edge ([format %g [lindex $freqs $top]] Hz)"
    }

    # parabola through the three points around the maximum
    lassign [lrange $xs $top-1 $top+1] x0 x1 x2
    lassign [lrange $gdb $top-1 $top+1] y0 y1 y2
    set denominator [expr {($x1 - $x0) * ($y1 - $y2) - ($x1 - $x2) * ($y1 - $y0)}]
    if {$denominator == 0} {
        set xp $x1
    } else {
        set xp [expr {$x1 - 0.5 * (($x1 - $x0)**2 * ($y1 - $y2)
            - ($x1 - $x2)**2 * ($y1 - $y0)) / $denominator}]
    }
    set gpeak [expr {$y0 * ($xp - $x1) * ($xp - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($xp - $x0) * ($xp - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($xp - $x0) * ($xp - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    set fpeak [expr {10.0 ** $xp}]
    if {!$with_q} {
        return [dict create fpeak $fpeak gpeak $gpeak]
    }

    # -3 dB crossings
    set level [expr {$gpeak - 3.0}]
    set low [level_crossing $xs $gdb $top -1 $level]
    set high [level_crossing $xs $gdb $top 1 $level]
    dict create fpeak $fpeak gpeak $gpeak q [expr {$fpeak / ($high - $low)}]
}

# Walk from the peak in one direction to the first point below level and
# return the crossing frequency, interpolated in log f.
proc kobmeas::level_crossing {xs gdb top step level} {
    set previous $top
    for {set index [expr {$top + $step}]} {$index >= 0 && $index < [llength $gdb]} {incr index $step} {
        set y [lindex $gdb $index]
        if {$y < $level} {
            set x [lindex $xs $index]
            set yp [lindex $gdb $previous]
            set xc [expr {$x + ($level - $y) * ([lindex $xs $previous] - $x) / ($yp - $y)}]
            return [expr {10.0 ** $xc}]
        }
        set previous $index
    }
    error "gain does not fall 3 dB below the peak on the [expr {$step < 0 ? "low" : "high"}] side"
}

# Edges

# Zero counts as high, so a trace touching zero yields alternating rises and
# falls.
proc kobmeas::crossings {ts vs dir} {
    if {$dir ni {rise fall}} {
        error "direction must be rise or fall, not \"$dir\""
    }
    set rise [expr {$dir eq "rise"}]
    set times {}
    set t0 [lindex $ts 0]
    set v0 [lindex $vs 0]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        if {$rise ? ($v0 < 0 && $v >= 0) : ($v0 >= 0 && $v < 0)} {
            lappend times [expr {$t0 - $v0 * ($t - $t0) / double($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $times
}

# First element of a sorted list at or after t (after t when strict is set),
# or an empty string.
proc kobmeas::next_after {times t {strict 0}} {
    set index [lsearch -sorted -increasing -real -bisect $times $t]
    if {$index >= 0 && !$strict && [lindex $times $index] == $t} {
        return $t
    }
    lindex $times $index+1
}

proc kobmeas::between {times t0 t1} {
    lmap t $times {
        if {$t < $t0 || $t >= $t1} continue
        set t
    }
}

# Samples in [t0, t1] with interpolated end points
proc kobmeas::span {ts vs t0 t1} {
    set first [expr {[lsearch -sorted -increasing -real -bisect $ts $t0] + 1}]
    set last [lsearch -sorted -increasing -real -bisect $ts $t1]
    list [interp $ts $vs $t0] {*}[lrange $vs $first $last] [interp $ts $vs $t1]
}

proc kobmeas::swing {ts vs t0 t1} {
    set values [span $ts $vs $t0 $t1]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# Statistics

# Lower median, so the result is always a measured value even when the
# samples split into two clusters a period apart.
proc kobmeas::median {values} {
    set sorted [lsort -real $values]
    lindex $sorted [expr {([llength $sorted] - 1) / 2}]
}

proc kobmeas::worst {values mode} {
    if {$mode ni {min max}} {
        error "mode must be min or max, not \"$mode\""
    }
    if {![llength $values]} {
        error "no values to pick from"
    }
    set best [lindex $values 0]
    set found 0
    set index 0
    foreach value $values {
        if {$mode eq "min" ? $value < $best : $value > $best} {
            set best $value
            set found $index
        }
        incr index
    }
    list $best $found
}

# Clock analysis

# The chain delay is only known modulo the input period, because each input
# edge is paired with the next output edge. Windows open a quarter period
# ahead of the expected output rise so that a few ps of delay spread cannot
# move an edge into the neighbouring window.
proc kobmeas::cycles {ts vin vout lead judged} {
    set needed [expr {$lead + $judged + 1}]
    set edges [crossings $ts $vin rise]
    if {[llength $edges] < $needed} {
        error "vin has [llength $edges] rising crossings, $needed needed"
    }
    set edges [lrange $edges $lead $needed-1]
    set rises [crossings $ts $vout rise]
    set falls [crossings $ts $vout fall]
    set end [lindex $ts end]

    # chain delay
    set delays {}
    foreach edge [lrange $edges 0 end-1] {
        set rise [next_after $rises $edge]
        if {$rise ne ""} {
            lappend delays [expr {$rise - $edge}]
        }
    }
    if {![llength $delays]} {
        error "vout never rises after a judged vin edge"
    }
    set delay [median $delays]
    set periods [lmap start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        expr {$stop - $start}
    }]
    set shift [expr {$delay - [median $periods] / 4.0}]
    if {[lindex $edges 0] + $shift < [lindex $ts 0]} {
        error "the first judged window starts before the trace"
    }
    if {[lindex $edges end] + $shift > $end} {
        error "trace ends mid-cycle, at [format %.4f [expr {$end * 1e9}]] ns"
    }

    # per-cycle checks
    set swings {}
    set duties {}
    set misses {}
    foreach start [lrange $edges 0 end-1] period $periods {
        set w0 [expr {$start + $shift}]
        set w1 [expr {$w0 + $period}]
        lappend swings [swing $ts $vout $w0 $w1]
        set window_rises [between $rises $w0 $w1]
        set good [expr {[llength $window_rises] == 1 && [llength [between $falls $w0 $w1]] == 1}]
        set duty ""
        if {$good} {
            set rise [lindex $window_rises 0]
            set next [next_after $rises $rise 1]
            set fall [next_after $falls $rise 1]
            if {$next eq "" && $end < $w1 + $period} {
                error "trace ends mid-cycle, at [format %.4f [expr {$end * 1e9}]] ns"
            }

            # A next rise beyond the following window means that window
            # lost its edge and counts the miss, so this cycle is not
            # charged again.
            if {$next eq "" || $next >= $w1 + $period} {
                set output_period $period
            } else {
                set output_period [expr {$next - $rise}]
                set good [expr {abs($output_period - $period) <= 0.05 * $period}]
            }
            if {$fall eq ""} {
                set good 0
            }
            if {$good} {
                set duty [expr {100.0 * ($fall - $rise) / $output_period}]
            }
        }
        lappend duties $duty
        lappend misses [expr {!$good}]
    }

    # worst duty is the one farthest from 50 %
    set duty_worst ""
    set valid [lsearch -all -inline -not -exact $duties ""]
    if {[llength $valid]} {
        set index [lindex [worst [lmap duty $valid {expr {abs($duty - 50.0)}}] max] 1]
        set duty_worst [lindex $valid $index]
    }
    dict create missed [tcl::mathop::+ {*}$misses] \
        swing_min [lindex [worst $swings min] 0] \
        duty_worst $duty_worst delay $delay period [median $periods] \
        swings $swings duties $duties misses $misses
}

# Settling

# Full output cycles run between rising crossings. Where vout stops toggling
# the gap is cut every period, so a dead stretch still counts as failing
# cycles.
proc kobmeas::cycle_cuts {ts rises period} {
    set cuts {}
    set previous [lindex $ts 0]
    foreach anchor [list {*}$rises [lindex $ts end]] {
        if {$anchor - $previous > 1.5 * $period} {
            if {![llength $cuts]} {
                lappend cuts $previous
            }
            for {set t [expr {$previous + $period}]} {$t < $anchor - 0.5 * $period} {set t [expr {$t + $period}]} {
                lappend cuts $t
            }
        }
        lappend cuts $anchor
        set previous $anchor
    }
    lrange $cuts 0 end-1
}

proc kobmeas::settle {ts vout ramp_end period min_swing} {
    if {$period <= 0} {
        error "period must be positive"
    }
    set cuts [cycle_cuts $ts [crossings $ts $vout rise] $period]
    if {[llength $cuts] < 2} {
        error "trace holds no full output cycle"
    }
    set settled [lindex $cuts 0]
    foreach start [lrange $cuts 0 end-1] stop [lrange $cuts 1 end] {
        set swing [swing $ts $vout $start $stop]
        if {$swing < $min_swing} {
            set settled $stop
        }
    }
    if {$settled == [lindex $cuts end]} {
        error "never settled, the last full cycle swings [format %.4f $swing] V\
            against [format %.4f $min_swing] V"
    }
    expr {max(0.0, $settled - $ramp_end)}
}

# Edge phase against a clock that starts at t = 0, settled once every later
# rising edge lies within tolerance of the median of the last tail edges.
# The phase is wrapped about that final place, so an edge a period early or
# late reads as settled.
proc kobmeas::edge_settle {ts vout ramp_end period tolerance {tail 20}} {
    if {$period <= 0 || $tolerance <= 0} {
        error "period and tolerance must be positive"
    }
    set edges [crossings $ts $vout rise]
    if {[llength $edges] < 2 * $tail} {
        error "trace holds [llength $edges] rising edges, [expr {2 * $tail}] needed"
    }
    set phases [lmap t $edges {expr {fmod($t, $period)}}]
    set reference [lindex $phases end]
    set wrapped [lmap phase [lrange $phases end-[expr {$tail - 1}] end] {
        expr {$phase - $period * round(($phase - $reference) / $period)}
    }]
    set final [median $wrapped]
    set settled [lindex $ts 0]
    foreach t $edges phase $phases {
        set offset [expr {$phase - $final}]
        set offset [expr {$offset - $period * round($offset / $period)}]
        if {abs($offset) > $tolerance} {
            set settled $t
        }
    }
    if {$settled >= [lindex $edges end-$tail]} {
        error "edges not settled [format %.1f [expr {1e9 * ($settled - $ramp_end)}]] ns\
            after the ramp, within the last $tail edges"
    }
    expr {max(0.0, $settled - $ramp_end)}
}

# Ringing

# The reference level is the trace interpolated 1 ps before the edge. An
# average over the last ns would smear any clock activity into it.
proc kobmeas::ringing {ts v t_edge from to} {
    set before [expr {$t_edge - 1e-12}]
    set t0 [expr {$t_edge + $from}]
    set t1 [expr {$t_edge + $to}]
    if {$t1 <= $t0} {
        error "ringing window is empty"
    }
    if {$before < [lindex $ts 0] || $t1 > [lindex $ts end]} {
        error "ringing window around the edge at [format %g $t_edge] s lies outside the trace"
    }
    set reference [interp $ts $v $before]
    tcl::mathfunc::max {*}[lmap value [span $ts $v $t0 $t1] {
        expr {abs($value - $reference)}
    }]
}

# Fundamental

proc kobmeas::fundamental {ts v f0 t0 ncycles} {
    if {![string is integer -strict $ncycles] || $ncycles < 1} {
        error "cycle count must be a positive integer, not \"$ncycles\""
    }
    if {$f0 <= 0} {
        error "frequency must be positive"
    }
    set t1 [expr {$t0 + $ncycles / double($f0)}]
    if {$t0 < [lindex $ts 0] || $t1 > [lindex $ts end]} {
        error "window [format %g $t0] .. [format %g $t1] s lies outside the trace"
    }

    # 64 points per period
    set points [expr {64 * $ncycles}]
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    for {set k 0} {$k < $points} {incr k} {
        set value [interp $ts $v [expr {$t0 + $k / (64.0 * $f0)}]]
        set phase [expr {2.0 * $pi * $k / 64.0}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary + $value * sin($phase)}]
    }
    expr {sqrt(2.0) * hypot($real, $imaginary) / $points}
}

# Command line

# Parse -name value pairs against a dict of defaults. An empty default marks
# a required option. Returns the options and the remaining words.
proc kobmeas::options {words defaults} {
    set options $defaults
    set rest {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {[string index $word 0] ne "-"} {
            lappend rest $word
            continue
        }
        if {![dict exists $defaults $word]} {
            error "unknown option $word (options: [join [dict keys $defaults] {, }])"
        }
        if {![llength $words]} {
            error "option $word needs a value"
        }
        set words [lassign $words value]
        dict set options $word $value
    }
    dict for {name value} $options {
        if {$value eq ""} {
            error "option $name is required"
        }
    }
    list $options $rest
}

proc kobmeas::number {value name} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$name must be a number, not \"$value\""
    }
    expr {double($value)}
}

proc kobmeas::count {value name {minimum 0}} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "$name must be an integer of at least $minimum, not \"$value\""
    }
    expr {int($value)}
}

proc kobmeas::figure {value} {
    if {[string is entier -strict $value]} {
        return $value
    }
    set text [format %.4f [number $value figure]]
    if {$text eq "-0.0000"} {
        return 0.0000
    }
    return $text
}

# Evaluate body in the caller, which must return a list of names and values,
# and print them. Nothing goes to stdout unless every figure is ready.
proc kobmeas::run {body} {
    set code [catch {
        set lines {}
        foreach {name value} [uplevel 1 $body] {
            lappend lines "$name = [figure $value]"
        }
    } message]
    if {$code} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
    if {[llength $lines]} {
        puts [join $lines \n]
    }
    exit 0
}
