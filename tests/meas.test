# Tests of the measurement library and scripts in meas/

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas kobmeas.tcl]
set cases [file join $root tests cases meas]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kobmeas-test-[pid]]
file mkdir $scratch

set pi [expr {acos(-1)}]
set period 0.8e-9

# Helpers

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +- $tolerance"
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {    }]"
    foreach row $rows {
        puts $channel " [join [lmap x $row {format %.9e $x}] {  }]"
    }
    close $channel
    return $path
}

# Transient trace from 0 to stop with uneven steps around step. The lambda
# takes t and returns the remaining columns.
proc write_trace {path names stop step lambda} {
    set rows {}
    set t 0.0
    set k 0
    while {$t < $stop} {
        lappend rows [list $t {*}[apply $lambda $t]]
        incr k
        set t [expr {$t + $step * (0.6 + 0.8 * fmod($k * 0.6180339887, 1.0))}]
    }
    lappend rows [list $stop {*}[apply $lambda $stop]]
    write_table $path $names $rows
}

# Parallel RLC with R = 100 ohm, |Z| in dB on a 50 point per decade sweep
proc rlc_gdb {f f0 q} {
    set w0 [expr {2 * acos(-1) * $f0}]
    set w [expr {2 * acos(-1) * $f}]
    set l [expr {100.0 / ($q * $w0)}]
    set c [expr {$q / (100.0 * $w0)}]
    expr {-20.0 * log10(hypot(0.01, $w * $c - 1.0 / ($w * $l)))}
}

proc write_rlc {path f0 q {sign 1}} {
    set rows {}
    for {set k 0} {$k <= 150} {incr k} {
        set f [expr {1e8 * 10 ** ($k / 50.0)}]
        lappend rows [list $f [expr {$sign * [rlc_gdb $f $f0 $q]}]]
    }
    write_table $path {frequency gdb} $rows
}

proc read_rlc {path} {
    set table [kobmeas::read_table $path {frequency gdb}]
    list [dict get $table frequency] [dict get $table gdb]
}

# Clock trace with vin = 63.3 mV sine rising through zero at every multiple
# of the period, vout given by the lambda
proc write_clock {path cycles lambda} {
    global period
    write_trace $path {time vin vout} [expr {$cycles * $period}] 5e-12 [list t [format {
        list [expr {0.0633 * sin(2 * acos(-1) * $t / %s)}] [apply {%s} $t]
    } $::period $lambda]]
}

# Delayed sine of 0.2 V amplitude, delay as a fraction of the period
proc sine_out {delay} {
    list t [format {expr {0.2 * sin(2 * acos(-1) * ($t / %s - %s))}} $::period $delay]
}

proc clock_result {path {lead 20} {judged 30}} {
    set table [kobmeas::read_table $path {time vin vout}]
    kobmeas::cycles [dict get $table time] [dict get $table vin] [dict get $table vout] $lead $judged
}

proc trace_columns {path args} {
    set table [kobmeas::read_table $path [list time {*}$args]]
    lmap name [list time {*}$args] {dict get $table $name}
}

# Run a script in meas/ and return exit status, stdout and stderr
proc cli {script args} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $root meas $script] {*}$args 2> $errors] r]
    set out [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errors]
    set err [read $channel]
    close $channel
    list $status [string trim $out] [string trim $err]
}

proc figures {out} {
    set result [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# A failing run exits 1 with a message and prints nothing on stdout
proc fails {result} {
    lassign $result status out err
    if {$status != 1} {
        return "exit status $status"
    }
    if {$out ne ""} {
        return "stdout: $out"
    }
    if {$err eq ""} {
        return "no message"
    }
    return failed
}

# Tables

test meas-1.1 {read_table returns columns by name} {
    set table [kobmeas::read_table [file join $cases small.txt] {time vout}]
    list [dict keys $table] [dict get $table vout]
} {{time vin vout} {0.0 -0.004 -0.008}}

foreach {number file pattern} {
    2 missing.txt   {*cannot read*}
    3 empty.txt     {*empty*}
    4 garbled.txt   {*"abc" is not a number*}
    5 nocolumn.txt  {*no column vout*}
    6 ragged.txt    {*line 3 has 2 fields, the header has 3*}
    7 noheader.txt  {*header of column names expected*}
    8 onerow.txt    {*1 data rows, at least 2 needed*}
    9 nan.txt       {*"nan" is not a number*}
} {
    test meas-1.$number "read_table rejects $file" -body {
        kobmeas::read_table [file join $cases $file] {time vin vout}
    } -returnCodes error -match glob -result $pattern
}

test meas-1.10 {read_table rejects a decreasing scale} -body {
    write_table [file join $scratch backwards.txt] {time v} {{0 0} {2e-12 1} {1e-12 2}}
    kobmeas::read_table [file join $scratch backwards.txt]
} -returnCodes error -match glob -result {*line 4: time decreases*}

# Interpolation and gain

test meas-2.1 {interp is linear between samples} {
    list [kobmeas::interp {0 1 3} {0 10 30} 2] [kobmeas::interp {0 1 3} {0 10 30} 3]
} {20.0 30}

test meas-2.2 {interp refuses points outside the samples} -body {
    kobmeas::interp {0 1 3} {0 10 30} 3.5
} -returnCodes error -match glob -result {*outside*}

test meas-2.3 {gain_at interpolates dB in log f} {
    set freqs {1e8 1e9 1e10}
    set gdb [lmap f $freqs {expr {20 * log10($f / 1e9)}}]
    near [kobmeas::gain_at $freqs $gdb 1.25e9] [expr {20 * log10(1.25)}] 1e-9
} ok

test meas-2.4 {gain_at refuses a frequency outside the sweep} -body {
    kobmeas::gain_at {1e8 1e9 1e10} {0 1 2} 2e10
} -returnCodes error -match glob -result {*outside the sweep*}

# Resonance

foreach {number f0 q} {1 1.25e9 2.0 2 3e9 5.0} {
    test meas-3.$number "peak finds f0 and Q of a parallel RLC at $f0 Hz, Q $q" {
        lassign [read_rlc [write_rlc [file join $scratch rlc$number.txt] $f0 $q]] freqs gdb
        set peak [kobmeas::peak $freqs $gdb]
        list [near [dict get $peak fpeak] $f0 [expr {0.01 * $f0}]] \
            [near [dict get $peak q] $q [expr {0.05 * $q}]] \
            [near [dict get $peak gpeak] 40.0 0.05]
    } {ok ok ok}
}

test meas-3.3 {peak of an inverted curve lies at the sweep edge} -body {
    lassign [read_rlc [write_rlc [file join $scratch inverted.txt] 1.25e9 2.0 -1]] freqs gdb
    kobmeas::peak $freqs $gdb
} -returnCodes error -match glob -result {*sweep edge*}

test meas-3.4 {peak needs both -3 dB crossings} -body {
    set freqs [lmap k {0 1 2 3 4 5 6} {expr {1e9 * 10 ** ($k / 50.0)}}]
    kobmeas::peak $freqs {0.0 1.0 1.5 1.6 1.5 -2.0 -3.0}
} -returnCodes error -match glob -result {*low side*}

test meas-3.5 {third harmonic rejection of the RLC at 1.25 GHz is positive} {
    lassign [read_rlc [file join $scratch rlc1.txt]] freqs gdb
    set rejection [expr {[kobmeas::gain_at $freqs $gdb 1.25e9] - [kobmeas::gain_at $freqs $gdb 3.75e9]}]
    set expected [expr {10 * log10(1 + (2.0 * (3 - 1 / 3.0)) ** 2)}]
    near $rejection $expected 0.02
} ok

# Worst-case picks

test meas-4.1 {worst min in both orders} {
    list [kobmeas::worst {3 1 2} min] [kobmeas::worst {2 1 3} min] [kobmeas::worst {1 3 2} min]
} {{1 1} {1 1} {1 0}}

test meas-4.2 {worst max in both orders} {
    list [kobmeas::worst {3 1 2} max] [kobmeas::worst {2 1 3} max]
} {{3 0} {3 2}}

test meas-4.3 {worst keeps the first of a tie} {
    list [kobmeas::worst {2 1 1} min] [kobmeas::worst {4 5 5} max]
} {{1 1} {5 1}}

test meas-4.4 {worst rejects an empty list} -body {
    kobmeas::worst {} min
} -returnCodes error -match glob -result {*no values*}

# Tuning script, 16 codes from 0.9 to 1.6 GHz with unequal peaks

proc write_codes {dir order} {
    file mkdir $dir
    for {set code 0} {$code < 16} {incr code} {
        set step [expr {$order eq "up" ? $code : 15 - $code}]
        set f0 [expr {0.9e9 * (1.6 / 0.9) ** ($step / 15.0)}]
        set rows {}
        for {set k 0} {$k <= 150} {incr k} {
            set f [expr {1e8 * 10 ** ($k / 50.0)}]
            lappend rows [list $f [expr {[rlc_gdb $f $f0 2.0] - 0.1 * $step}]]
        }
        write_table [file join $dir ac_code$code.txt] {frequency gdb} $rows
    }
}

proc best_step {} {
    set gains {}
    for {set step 0} {$step < 16} {incr step} {
        set f0 [expr {0.9e9 * (1.6 / 0.9) ** ($step / 15.0)}]
        lappend gains [expr {[rlc_gdb 1.25e9 $f0 2.0] - 0.1 * $step}]
    }
    kobmeas::worst $gains max
}

foreach {number order} {1 up 2 down} {
    test meas-5.$number "tuning.tcl with codes ordered $order" {
        set dir [file join $scratch codes_$order]
        write_codes $dir $order
        lassign [cli tuning.tcl -dir $dir -codes 16] status out
        set figures [figures $out]
        lassign [best_step] gain step
        set code [expr {$order eq "up" ? $step : 15 - $step}]
        set f0 [expr {0.9e9 * (1.6 / 0.9) ** ($step / 15.0)}]
        list $status [dict keys $figures] \
            [near [dict get $figures fpeak_min_ghz] 0.9 0.009] \
            [near [dict get $figures fpeak_max_ghz] 1.6 0.016] \
            [expr {[dict get $figures best_code] == $code}] \
            [near [dict get $figures gain_best_db] $gain 0.02] \
            [near [dict get $figures best_fpeak_ghz] [expr {$f0 / 1e9}] [expr {$f0 / 1e11}]] \
            [near [dict get $figures best_q] 2.0 0.1] \
            [near [dict get $figures centring_pct] [expr {100.0 * abs($f0 / 1.25e9 - 1)}] 0.1] \
            [near [dict get $figures fpeak_rise_min_pct] \
                [expr {($order eq "up" ? 1 : -1) * 100.0 * ((1.6 / 0.9) ** (1 / 15.0) - 1)}] 0.2]
    } {0 {fpeak_min_ghz fpeak_max_ghz best_code gain_best_db rejection_db best_fpeak_ghz best_q centring_pct fpeak_rise_min_pct} ok ok 1 ok ok ok ok ok}
}

# Peaks rising 4 % a code, but for one step of 1 %, early or late
proc write_steps {dir small} {
    file mkdir $dir
    set f0 0.8e9
    for {set code 0} {$code < 16} {incr code} {
        if {$code > 0} {
            set f0 [expr {$f0 * ($code == $small ? 1.01 : 1.04)}]
        }
        write_rlc [file join $dir ac_code$code.txt] $f0 2.0
    }
}

foreach {number small} {7 2 8 13} {
    test meas-5.$number "tuning.tcl finds the smallest rise at code $small" {
        set dir [file join $scratch codes_step$small]
        write_steps $dir $small
        lassign [cli tuning.tcl -dir $dir -codes 16] status out
        list $status [near [dict get [figures $out] fpeak_rise_min_pct] 1.0 0.1]
    } {0 ok}
}

test meas-5.3 {tuning.tcl rejection is the gain at 1.25 GHz over 3.75 GHz} {
    set dir [file join $scratch codes_flat]
    file mkdir $dir
    for {set code 0} {$code < 4} {incr code} {
        file copy -force [file join $scratch rlc1.txt] [file join $dir ac_code$code.txt]
    }
    lassign [cli tuning.tcl -dir $dir -codes 4] status out
    set expected [expr {10 * log10(1 + (2.0 * (3 - 1 / 3.0)) ** 2)}]
    list $status [near [dict get [figures $out] rejection_db] $expected 0.02] \
        [dict get [figures $out] best_code]
} {0 ok 0}

test meas-5.4 {tuning.tcl fails on a code peaking outside the sweep} {
    set dir [file join $scratch codes_edge]
    write_codes $dir up
    write_rlc [file join $dir ac_code7.txt] 1.25e9 2.0 -1
    lassign [cli tuning.tcl -dir $dir -codes 16] status out err
    list [fails [list $status $out $err]] [string match *ac_code7.txt*sweep\ edge* $err]
} {failed 1}

# A low code can peak so broadly that its low side never falls 3 dB inside
# the sweep. Only the best code needs a Q, so such a code is kept there and
# fails only where it is the best one.
test meas-5.6 {tuning.tcl needs the -3 dB points at the best code only} {
    set dir [file join $scratch codes_broad]
    write_codes $dir up
    write_rlc [file join $dir ac_code0.txt] 0.3e9 0.2
    lassign [cli tuning.tcl -dir $dir -codes 16] status out
    set kept [list $status [near [dict get [figures $out] fpeak_min_ghz] 0.3 0.003]]
    set alone [file join $scratch codes_broad_alone]
    file mkdir $alone
    file copy -force [file join $dir ac_code0.txt] [file join $alone ac_code0.txt]
    lassign [cli tuning.tcl -dir $alone -codes 1] status out err
    list {*}$kept [fails [list $status $out $err]] [string match {*3 dB*} $err]
} {0 ok failed 1}

test meas-5.5 {tuning.tcl fails on a missing code} {
    fails [cli tuning.tcl -dir [file join $scratch codes_flat] -codes 16]
} failed

# Best code's peak at both supply ends: 1.20 and 1.23 GHz over 0.24 V is
# 100 * 0.03 / 1.215 / 0.24 = 10.29 %/V, and the sign follows the order.
foreach {number low high expected} {9 1.20e9 1.23e9 10.288 10 1.23e9 1.20e9 -10.288} {
    test meas-5.$number "tuning.tcl supply change with the peak at $low then $high" {
        set dir [file join $scratch supply_$number]
        write_codes $dir up
        write_rlc [file join $dir ac_supply_low.txt] $low 2.0
        write_rlc [file join $dir ac_supply_high.txt] $high 2.0
        lassign [cli tuning.tcl -dir $dir -codes 16 -supplies {1.08 1.32}] status out
        list $status [near [dict get [figures $out] fpeak_supply_pct_v] $expected 0.3]
    } {0 ok}
}

test meas-5.11 {tuning.tcl fails on a missing supply end} {
    set dir [file join $scratch supply_missing]
    write_codes $dir up
    write_rlc [file join $dir ac_supply_low.txt] 1.2e9 2.0
    fails [cli tuning.tcl -dir $dir -codes 16 -supplies {1.08 1.32}]
} failed

test meas-5.12 {tuning.tcl fails on a garbled supply end or supplies} {
    set dir [file join $scratch supply_garbled]
    write_codes $dir up
    write_rlc [file join $dir ac_supply_low.txt] 1.2e9 2.0
    file copy -force [file join $root tests cases meas garbled.txt] [file join $dir ac_supply_high.txt]
    set garbled [fails [cli tuning.tcl -dir $dir -codes 16 -supplies {1.08 1.32}]]
    write_rlc [file join $dir ac_supply_high.txt] 1.2e9 2.0
    list $garbled [fails [cli tuning.tcl -dir $dir -codes 16 -supplies {1.32 1.08}]] \
        [fails [cli tuning.tcl -dir $dir -codes 16 -supplies 1.08]]
} {failed failed failed}

# Zero crossings

test meas-6.1 {crossings interpolate rising and falling edges} {
    set ts {0 1 2 3 4}
    set vs {-1 1 3 -1 -3}
    list [kobmeas::crossings $ts $vs rise] [kobmeas::crossings $ts $vs fall]
} {0.5 2.75}

test meas-6.2 {a trace touching zero gives one rise and one fall} {
    set ts {0 1 2 3}
    set vs {-1 0 -1 -2}
    list [kobmeas::crossings $ts $vs rise] [kobmeas::crossings $ts $vs fall]
} {1.0 1.0}

# Clock analysis

test meas-7.1 {delayed sine passes every cycle} {
    set result [clock_result [write_clock [file join $scratch sine.txt] 53 [sine_out 0.55]]]
    list [dict get $result missed] \
        [near [dict get $result delay] [expr {0.55 * $period}] 1e-13] \
        [near [dict get $result swing_min] 0.4 0.002] \
        [near [dict get $result duty_worst] 50.0 0.5] \
        [llength [dict get $result swings]]
} {0 ok ok ok 30}

test meas-7.2 {an output held low for one period is one miss} {
    set result [clock_result [write_clock [file join $scratch deleted.txt] 53 [list t [format {
        set cycle [expr {$t / %s - 0.3}]
        if {$cycle >= 30 && $cycle < 31} {return -0.2}
        expr {0.2 * sin(2 * acos(-1) * ($t / %s - 0.55))}
    } $period $period]]]]
    list [dict get $result missed] [lsearch [dict get $result misses] 1] \
        [expr {[dict get $result swing_min] < 0.01}]
} {1 9 1}

test meas-7.3 {a trace ending inside the last window fails} -body {
    clock_result [write_clock [file join $scratch short.txt] 51.2 [sine_out 0.55]]
} -returnCodes error -match glob -result {*mid-cycle*}

test meas-7.4 {a trace ending before the last output period closes fails} -body {
    clock_result [write_clock [file join $scratch short.txt] 51.4 [sine_out 0.55]]
} -returnCodes error -match glob -result {*mid-cycle*}

test meas-7.5 {too few input cycles fail} -body {
    clock_result [write_clock [file join $scratch short.txt] 50.5 [sine_out 0.55]]
} -returnCodes error -match glob -result {*50 rising crossings, 51 needed*}

test meas-7.6 {a flat lead-in is ignored} {
    set result [clock_result [write_clock [file join $scratch flat_lead.txt] 53 [list t [format {
        if {$t < 20 * %s} {return 0.0}
        expr {0.2 * sin(2 * acos(-1) * ($t / %s - 0.55))}
    } $period $period]]]]
    list [dict get $result missed] [near [dict get $result delay] [expr {0.55 * $period}] 1e-13]
} {0 ok}

test meas-7.7 {a garbage lead-in is ignored, but not without lead} {
    set path [write_clock [file join $scratch garbage_lead.txt] 53 [list t [format {
        if {$t < 20 * %s} {return [expr {0.3 * sin(7.3e10 * $t) * cos(2.9e11 * $t)}]}
        expr {0.2 * sin(2 * acos(-1) * ($t / %s - 0.55))}
    } $period $period]]]
    list [dict get [clock_result $path] missed] [expr {[dict get [clock_result $path 0 50] missed] > 0}]
} {0 1}

# Square-ish wave high for 40 % of the period, rising 0.35 period after vin
proc square_out {sign} {
    list t [format {
        set phase [expr {2 * acos(-1) * ($t / %s - 0.3)}]
        expr {%s * 0.2 * tanh(5.0 * (sin($phase) - sin(0.1 * acos(-1))))}
    } $::period $sign]
}

test meas-7.8 {duty of a 40 % wave} {
    set result [clock_result [write_clock [file join $scratch duty.txt] 53 [square_out 1]]]
    list [dict get $result missed] [near [dict get $result duty_worst] 40.0 0.2] \
        [near [dict get $result delay] [expr {0.35 * $period}] 1e-13]
} {0 ok ok}

test meas-7.9 {inverted 40 % wave reads 60 %} {
    set result [clock_result [write_clock [file join $scratch duty_inverted.txt] 53 [square_out -1]]]
    list [dict get $result missed] [near [dict get $result duty_worst] 60.0 0.2]
} {0 ok}

test meas-7.10 {clock.tcl prints every figure} {
    set path [write_clock [file join $scratch sine_long.txt] 123 [sine_out 0.55]]
    lassign [cli clock.tcl -file $path -lead 20 -cycles 100 -period 0.8e-9] status out
    set figures [figures $out]
    list $status [dict keys $figures] [dict get $figures cycles_missed] \
        [near [dict get $figures swing_min_mvpp] 400 2] \
        [near [dict get $figures delay_ns] 0.44 0.001] \
        [near [dict get $figures duty_pct] 50 0.5]
} {0 {swing_min_mvpp cycles_missed duty_pct delay_ns} 0 ok ok ok}

test meas-7.11 {clock.tcl prints the chosen figures only} {
    lassign [cli clock.tcl -file [file join $scratch sine_long.txt] -figures {delay_ns cycles_missed}] \
        status out
    list $status [dict keys [figures $out]]
} {0 {delay_ns cycles_missed}}

test meas-7.12 {clock.tcl fails on a period that does not match vin} {
    fails [cli clock.tcl -file [file join $scratch sine_long.txt] -period 1e-9]
} failed

test meas-7.13 {clock.tcl fails on an unknown figure} {
    fails [cli clock.tcl -file [file join $scratch sine_long.txt] -figures {swing}]
} failed

test meas-7.14 {an output rise early by about 8 % of a period misses both cycles around it} {
    set result [clock_result [write_clock [file join $scratch early.txt] 53 [list t [format {
        set x [expr {$t / %s}]
        set u [expr {($x - 30.55) / 0.2}]
        set bump [expr {0.2 * acos(-1) * exp(-$u * $u)}]
        expr {0.2 * sin(2 * acos(-1) * ($x - 0.55) + $bump)}
    } $period]]]]
    list [dict get $result missed] [lsearch -all [dict get $result misses] 1]
} {2 {8 9}}

# Settling, 0.8 ns sine

proc settle_of {path ramp_end min_swing} {
    lassign [trace_columns $path vout] ts vout
    kobmeas::settle $ts $vout $ramp_end $::period $min_swing
}

proc write_settle {path stop amplitude} {
    write_trace $path {time vout} $stop 5e-12 [list t [format {
        expr {%s * sin(2 * acos(-1) * $t / %s)}
    } $amplitude $::period]]
}

# The amplitude ramps to 0.25 V over 20 ns, so cycle n swings 0.01 * (2n + 1)
# and cycle 14 is the last one below 0.3 V, ending at 12 ns.
test meas-8.1 {settle of a ramped sine} {
    set path [write_settle [file join $scratch ramp.txt] 30e-9 {0.25 * min(1.0, $t / 20e-9)}]
    near [settle_of $path 5e-9 0.3] 7e-9 1e-13
} ok

test meas-8.2 {settle is never negative} {
    list [settle_of [file join $scratch ramp.txt] 20e-9 0.3] \
        [settle_of [write_settle [file join $scratch steady.txt] 30e-9 0.2] 5e-9 0.3]
} {0.0 0.0}

test meas-8.3 {a dead start is cut every period} {
    set path [write_settle [file join $scratch dead_start.txt] 30e-9 {($t < 6 * 0.8e-9 ? 0.0 : 0.2)}]
    near [settle_of $path 2e-9 0.3] 2.8e-9 1e-13
} ok

test meas-8.4 {a swing that never reaches the limit fails} -body {
    settle_of [write_settle [file join $scratch small.txt] 30e-9 0.1] 5e-9 0.3
} -returnCodes error -match glob -result {*never settled*}

test meas-8.5 {an output that dies at the end fails} -body {
    settle_of [write_settle [file join $scratch dies.txt] 30e-9 {($t < 20e-9 ? 0.2 : 0.0)}] 5e-9 0.3
} -returnCodes error -match glob -result {*never settled*}

test meas-8.6 {settle.tcl prints settle_ns} {
    lassign [cli settle.tcl -file [file join $scratch ramp.txt] -ramp_end 5e-9 -period 0.8e-9 \
        -min_swing 0.3] status out
    list $status $out
} {0 {settle_ns = 7.0000}}

# Ringing, damped sines peaking 2 ns after each edge

proc ringing_value {t edges amplitudes} {
    set value 0.6
    foreach edge $edges amplitude $amplitudes {
        if {$t >= $edge} {
            set x [expr {$t - $edge}]
            set value [expr {$value + $amplitude * exp(-$x / 2e-9) * sin(2 * acos(-1) * 1.125e9 * $x)}]
        }
    }
    return $value
}

proc write_ringing {path vdiff vcm} {
    write_trace $path {time vdiff vcm} 25e-9 5e-12 [list t [format {
        list [ringing_value $t {5e-9 15e-9} {%s}] [ringing_value $t {5e-9 15e-9} {%s}]
    } $vdiff $vcm]]
}

test meas-9.1 {ringing of a damped sine} {
    set path [write_ringing [file join $scratch ring_a.txt] {0.05 0.025} {0.02 0.01}]
    lassign [trace_columns $path vdiff] ts vdiff
    set expected [expr {0.05 * exp(-1)}]
    near [kobmeas::ringing $ts $vdiff 5e-9 2e-9 6e-9] $expected [expr {0.005 * $expected}]
} ok

test meas-9.2 {ringing window outside the trace fails} -body {
    lassign [trace_columns [file join $scratch ring_a.txt] vdiff] ts vdiff
    kobmeas::ringing $ts $vdiff 20e-9 2e-9 6e-9
} -returnCodes error -match glob -result {*outside the trace*}

test meas-9.3 {ringing.tcl picks the worst file in both orders} {
    set a [file join $scratch ring_a.txt]
    set b [write_ringing [file join $scratch ring_b.txt] {0.03 0.015} {0.08 0.04}]
    set options {-edges {5e-9 15e-9} -from 2e-9 -to 6e-9 -columns {vdiff vcm} -name ring_mv}
    lassign [cli ringing.tcl {*}$options $a $b] status_ab out_ab
    lassign [cli ringing.tcl {*}$options $b $a] status_ba out_ba
    set expected [expr {80 * exp(-1)}]
    list $status_ab $status_ba \
        [near [dict get [figures $out_ab] ring_mv] $expected [expr {0.005 * $expected}]] \
        [dict get [figures $out_ab] ring_mv_code] [dict get [figures $out_ba] ring_mv_code] \
        [expr {[dict get [figures $out_ab] ring_mv] == [dict get [figures $out_ba] ring_mv]}]
} {0 0 ok 1 0 1}

# Fundamental and noise

proc write_carrier {path amplitude} {
    write_trace $path {time vout} 12e-9 5e-12 [list t [format {
        set phase [expr {2 * acos(-1) * 1.25e9 * $t}]
        expr {0.05 + %s * sin($phase + 0.4) + 0.1 * sin(3 * $phase + 1.0)}
    } $amplitude]]
}

test meas-10.1 {fundamental rms with a third harmonic} {
    lassign [trace_columns [write_carrier [file join $scratch carrier.txt] 0.3] vout] ts vout
    set expected [expr {0.3 / sqrt(2)}]
    near [kobmeas::fundamental $ts $vout 1.25e9 2e-9 10] $expected [expr {0.005 * $expected}]
} ok

test meas-10.2 {fundamental window outside the trace fails} -body {
    lassign [trace_columns [file join $scratch carrier.txt] vout] ts vout
    kobmeas::fundamental $ts $vout 1.25e9 5e-9 10
} -returnCodes error -match glob -result {*outside the trace*}

test meas-10.3 {noise.tcl figures} {
    set tran [write_carrier [file join $scratch carrier_small.txt] 0.15]
    set noise [write_table [file join $scratch onoise.txt] {frequency onoise} {{1.2e9 2e-8} {1.3e9 4e-8}}]
    lassign [cli noise.tcl -noise $noise -tran $tran -f0 1.25e9 -t0 2e-9 -cycles 10 \
        -gain_db 10 -vin_peak 0.0633] status out
    set figures [figures $out]
    set carrier [expr {0.15 / sqrt(2)}]
    list $status [dict keys $figures] \
        [near [dict get $figures noise_dbc_hz] [expr {20 * log10(3e-8 / $carrier)}] 0.05] \
        [near [dict get $figures carrier_mv_rms] [expr {1e3 * $carrier}] 0.5] \
        [near [dict get $figures compression_db] \
            [expr {10 + 20 * log10(0.0633 / sqrt(2)) - 20 * log10($carrier)}] 0.05]
} {0 {noise_dbc_hz carrier_mv_rms compression_db} ok ok ok}

test meas-10.4 {noise.tcl accepts a single noise point at f0} {
    lassign [cli noise.tcl -noise [file join $cases noise_point.txt] \
        -tran [file join $scratch carrier_small.txt] -t0 2e-9 -cycles 10 \
        -gain_db 10 -vin_peak 0.0633] status out
    set carrier [expr {0.15 / sqrt(2)}]
    list $status [near [dict get [figures $out] noise_dbc_hz] [expr {20 * log10(2.5e-8 / $carrier)}] 0.05]
} {0 ok}

test meas-10.5 {noise.tcl fails when f0 lies outside the noise points} {
    fails [cli noise.tcl -noise [file join $scratch onoise.txt] -tran [file join $scratch carrier_small.txt] \
        -f0 1.5e9 -t0 2e-9 -cycles 10 -gain_db 10 -vin_peak 0.0633]
} failed

# Command line failures

set sine [file join $scratch sine_long.txt]
foreach {number name arguments} [list \
    1 {clock.tcl missing file} {clock.tcl -file missing.txt} \
    2 {clock.tcl empty file} [list clock.tcl -file [file join $cases empty.txt]] \
    3 {clock.tcl garbled file} [list clock.tcl -file [file join $cases garbled.txt]] \
    4 {clock.tcl missing column} [list clock.tcl -file [file join $cases nocolumn.txt]] \
    5 {clock.tcl too few cycles} [list clock.tcl -file [file join $scratch sine.txt]] \
    6 {clock.tcl unknown option} [list clock.tcl -file $sine -lead 20 -span 3] \
    7 {clock.tcl bad number} [list clock.tcl -file $sine -period fast] \
    8 {settle.tcl missing file} {settle.tcl -file missing.txt -ramp_end 5e-9 -min_swing 0.3} \
    9 {settle.tcl garbled file} [list settle.tcl -file [file join $cases garbled.txt] -ramp_end 5e-9 -min_swing 0.3] \
    10 {settle.tcl missing column} [list settle.tcl -file [file join $cases nocolumn.txt] -ramp_end 5e-9 -min_swing 0.3] \
    11 {settle.tcl never settled} [list settle.tcl -file [file join $scratch small.txt] -ramp_end 5e-9 -min_swing 0.3] \
    12 {settle.tcl missing option} [list settle.tcl -file [file join $scratch ramp.txt] -ramp_end 5e-9] \
    13 {ringing.tcl missing file} [list ringing.tcl -edges 5e-9 -from 2e-9 -to 6e-9 -columns vdiff -name ring_mv \
        [file join $scratch ring_a.txt] missing.txt] \
    14 {ringing.tcl empty file} [list ringing.tcl -edges 5e-9 -from 2e-9 -to 6e-9 -columns vdiff -name ring_mv \
        [file join $cases empty.txt]] \
    15 {ringing.tcl missing column} [list ringing.tcl -edges 5e-9 -from 2e-9 -to 6e-9 -columns {vdiff vx} -name ring_mv \
        [file join $scratch ring_a.txt]] \
    16 {ringing.tcl no files} {ringing.tcl -edges 5e-9 -from 2e-9 -to 6e-9 -columns vdiff -name ring_mv} \
    17 {noise.tcl missing file} [list noise.tcl -noise missing.txt -tran [file join $scratch carrier_small.txt] \
        -t0 2e-9 -cycles 10 -gain_db 10 -vin_peak 0.0633] \
    18 {noise.tcl garbled file} [list noise.tcl -noise [file join $scratch onoise.txt] -tran [file join $cases garbled.txt] \
        -t0 2e-9 -cycles 10 -gain_db 10 -vin_peak 0.0633] \
    19 {noise.tcl missing column} [list noise.tcl -noise [file join $cases small.txt] \
        -tran [file join $scratch carrier_small.txt] -t0 2e-9 -cycles 10 -gain_db 10 -vin_peak 0.0633] \
    20 {tuning.tcl missing directory} {tuning.tcl -dir missing -codes 16} \
] {
    test meas-11.$number "$name fails" {
        fails [cli {*}$arguments]
    } failed
}

test meas-11.21 {tuning.tcl empty code file fails} {
    set dir [file join $scratch codes_empty]
    file mkdir $dir
    file copy -force [file join $cases empty.txt] [file join $dir ac_code0.txt]
    fails [cli tuning.tcl -dir $dir -codes 1]
} failed

# Edge settling after a supply ramp: a sine clock whose delay relaxes from
# 40 ps to its final value with a 20 ns time constant, so its edges stay
# 2 ps away until 20 ns x ln(20) after the ramp end at 50 ns.
proc write_relaxing {path start tau} {
    global pi period
    write_trace $path {time vout} 300e-9 4e-12 [list t [format {
        set delay [expr {$t < %1$g ? 40e-12 : 10e-12 + 30e-12 * exp(-($t - %1$g) / %2$g)}]
        list [expr {sin(2 * %3$.15g * ($t - $delay) / %4$g)}]
    } $start $tau $pi $period]]
}

test meas-12.1 {edge_settle finds the 2 ps point of a relaxing delay} {
    set path [write_relaxing [file join $scratch relax_code0.txt] 50e-9 20e-9]
    set table [kobmeas::read_table $path {time vout}]
    set settle [kobmeas::edge_settle [dict get $table time] [dict get $table vout] 50e-9 $period 2e-12]
    near [expr {1e9 * $settle}] [expr {20 * log(15)}] 0.85
} ok

test meas-12.2 {edge_settle is not fooled by a factor of 2 in tolerance} {
    set path [file join $scratch relax_code0.txt]
    set table [kobmeas::read_table $path {time vout}]
    set settle [kobmeas::edge_settle [dict get $table time] [dict get $table vout] 50e-9 $period 4e-12]
    near [expr {1e9 * $settle}] [expr {20 * log(7.5)}] 0.85
} ok

test meas-12.3 {edge_settle.tcl takes the worst code in both orders} {
    set slow [write_relaxing [file join $scratch relax_code15.txt] 50e-9 35e-9]
    set fast [file join $scratch relax_code0.txt]
    lassign [cli edge_settle.tcl -ramp_end 50e-9 $fast $slow] status1 out1
    lassign [cli edge_settle.tcl -ramp_end 50e-9 $slow $fast] status2 out2
    list $status1 $status2 \
        [near [dict get [figures $out1] edge_settle_ns] [expr {35 * log(15)}] 1.5] \
        [near [dict get [figures $out2] edge_settle_ns] [expr {35 * log(15)}] 1.5] \
        [near [dict get [figures $out1] edge_settle_code0_ns] [expr {20 * log(15)}] 0.85]
} {0 0 ok ok ok}

test meas-12.4 {edge_settle.tcl fails on edges still moving in the last 20 cycles} {
    set path [write_relaxing [file join $scratch relax_code3.txt] 270e-9 20e-9]
    lassign [cli edge_settle.tcl -ramp_end 50e-9 $path] status out err
    list [fails [list $status $out $err]] [string match {*not settled*} $err]
} {failed 1}

foreach {number name arguments} [list \
    5 {missing file} [list -ramp_end 50e-9 [file join $scratch missing_code0.txt]] \
    6 {garbled file} [list -ramp_end 50e-9 [file join $cases garbled.txt]] \
    7 {no file} [list -ramp_end 50e-9] \
    8 {file without a code} [list -ramp_end 50e-9 [file join $scratch ramp.txt]] \
] {
    test meas-12.$number "edge_settle.tcl $name fails" {
        fails [cli edge_settle.tcl {*}$arguments]
    } failed
}

file delete -force $scratch
cleanupTests
