# Tests of meas/edge_shift.tcl

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ripple]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] edge-shift-test-[pid]]
file mkdir $scratch

set period 0.8e-9
set from 4e-9
set onset 5e-9

# Helpers

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected +- $tolerance"
}

# Supply waveforms, in V, moving 1 ns into the judged time
proc flat {t} {
    return 1.2
}

proc step {t} {
    expr {1.2 + 0.02 / (1.0 + exp(-($t - $::onset) / 10e-12))}
}

proc sine {frequency t} {
    if {$t < $::onset} {
        return 1.2
    }
    expr {1.2 + 0.01 * sin(2 * acos(-1) * $frequency * ($t - $::onset))}
}

# One run as the bench writes it. Both repeaters delay their input by a fixed
# part of the period plus a shift of sensitivity ps per mV of supply above
# 1.2 V. kobclk's output is a sine, the reference's a steep tanh.
proc write_run {path stop supply kobclk_ps_mv ref_ps_mv {vout {}}} {
    global period
    set channel [open $path w]
    puts $channel " time  vin  vout  ref_in  ref_out  supply"
    set omega [expr {2 * acos(-1) / $period}]
    set t 0.0
    set k 0
    while 1 {
        set v [{*}$supply $t]
        set millivolts [expr {1e3 * ($v - 1.2)}]
        set kobclk_t [expr {$t - 0.55 * $period - 1e-12 * $kobclk_ps_mv * $millivolts}]
        set ref_t [expr {$t - 0.3 * $period - 1e-12 * $ref_ps_mv * $millivolts}]
        set out [expr {[llength $vout] ? [apply $vout $t] : 0.3 * sin($omega * $kobclk_t)}]
        puts $channel [format " %.12e  %.6e  %.6e  %.6e  %.6e  %.9e" $t \
            [expr {0.0633 * sin($omega * $t)}] $out \
            [expr {1.2 * tanh(4.0 * sin($omega * $t))}] \
            [expr {1.2 * tanh(4.0 * sin($omega * $ref_t))}] $v]
        if {$t >= $stop} {
            break
        }
        incr k
        set t [expr {min($stop, $t + 10e-12 * (0.6 + 0.8 * fmod($k * 0.6180339887, 1.0)))}]
    }
    close $channel
    return $path
}

# A folder with a baseline and the named runs, each with its own sensitivities
proc write_runs {dir runs} {
    file mkdir $dir
    write_run [file join $dir ripple_none.txt] 12e-9 flat 0 0
    foreach {name stop supply kobclk_ps_mv ref_ps_mv} $runs {
        write_run [file join $dir ripple_$name.txt] $stop $supply $kobclk_ps_mv $ref_ps_mv
    }
    return $dir
}

# Run meas/edge_shift.tcl and return exit status, stdout and stderr
proc cli {args} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $root meas edge_shift.tcl] \
        {*}$args 2> $errors] r]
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

# A failing run exits 1, prints nothing on stdout and names the cause
proc fails {result pattern} {
    lassign $result status out err
    if {$status != 1} {
        return "exit status $status"
    }
    if {$out ne ""} {
        return "stdout: $out"
    }
    if {![string match $pattern $err]} {
        return "stderr: $err"
    }
    return failed
}

# Known sensitivities

# A 10 mV sine at 100 MHz moves kobclk's edges by 5 ps and the reference's by
# 20 ps, so the shift is 10 ps and 40 ps over a 20 mV ripple.
test edge-1.1 {a sine delay modulation reads back as ps per mV} {
    set dir [write_runs [file join $scratch sine] [list \
        100mhz 25e-9 {sine 100e6} 0.5 2.0]]
    lassign [cli -dir $dir -from $from -cases {100mhz 20e-9}] status out
    set figures [figures $out]
    list $status [dict keys $figures] \
        [near [dict get $figures kobclk_100mhz_ps_mv] 0.5 0.01] \
        [near [dict get $figures ref_100mhz_ps_mv] 2.0 0.04] \
        [near [dict get $figures ripple_ratio] 0.25 0.005]
} {0 {kobclk_100mhz_ps_mv kobclk_worst_ps_mv ref_100mhz_ps_mv ref_worst_ps_mv ripple_ratio} ok ok ok}

test edge-1.2 {a 20 mV step and a 300 MHz sine, each case in its own figure} {
    set dir [write_runs [file join $scratch mixed] [list \
        step 10e-9 step 0.3 1.5 \
        300mhz 16e-9 {sine 300e6} 0.1 1.0]]
    lassign [cli -dir $dir -from $from -cases {step 5e-9 300mhz 11e-9}] status out
    set figures [figures $out]
    list $status \
        [near [dict get $figures kobclk_step_ps_mv] 0.3 0.006] \
        [near [dict get $figures ref_step_ps_mv] 1.5 0.03] \
        [near [dict get $figures kobclk_300mhz_ps_mv] 0.1 0.003] \
        [near [dict get $figures ref_300mhz_ps_mv] 1.0 0.03]
} {0 ok ok ok ok}

# Worst-case picks

foreach {number first last worst} {1 0.8 0.2 0.8 2 0.2 0.8 0.8} {
    test edge-2.$number "worst of $first and $last" {
        set dir [write_runs [file join $scratch worst$number] [list \
            step 10e-9 step $first 2.0 \
            100mhz 25e-9 {sine 100e6} $last 1.0]]
        lassign [cli -dir $dir -from $from -cases {step 5e-9 100mhz 20e-9}] status out
        set figures [figures $out]
        list $status [near [dict get $figures kobclk_worst_ps_mv] $worst [expr {0.02 * $worst}]] \
            [near [dict get $figures ref_worst_ps_mv] 2.0 0.04] \
            [near [dict get $figures ripple_ratio] [expr {$worst / 2.0}] [expr {0.01 * $worst}]]
    } {0 ok ok ok}
}

# Inputs that must fail

test edge-3.1 {a missing run fails} {
    set dir [write_runs [file join $scratch missing] [list step 10e-9 step 0.3 1.5]]
    fails [cli -dir $dir -from $from -cases {step 5e-9 100mhz 20e-9}] {*ripple_100mhz.txt: cannot read*}
} failed

test edge-3.2 {a missing baseline fails} {
    set dir [file join $scratch nobaseline]
    file mkdir $dir
    write_run [file join $dir ripple_step.txt] 10e-9 step 0.3 1.5
    fails [cli -dir $dir -from $from -cases {step 5e-9}] {*ripple_none.txt: cannot read*}
} failed

foreach {number file pattern} {
    3 garbled.txt {*"abc" is not a number*}
    4 short.txt   {*1 data rows, at least 2 needed*}
    5 empty.txt   {*empty*}
} {
    test edge-3.$number "a run like $file fails" {
        set dir [write_runs [file join $scratch bad$number] {}]
        file copy -force [file join $cases $file] [file join $dir ripple_step.txt]
        fails [cli -dir $dir -from $from -cases {step 5e-9}] $pattern
    } failed
}

test edge-3.6 {a run that ends early fails} {
    set dir [write_runs [file join $scratch early] [list step 7e-9 step 0.3 1.5]]
    fails [cli -dir $dir -from $from -cases {step 5e-9}] {*3.000 ns into the judged time, 5.000 ns needed*}
} failed

test edge-3.7 {an output without crossings fails} {
    set dir [write_runs [file join $scratch dead] {}]
    write_run [file join $dir ripple_step.txt] 10e-9 step 0.3 1.5 {t {expr {-0.3}}}
    fails [cli -dir $dir -from $from -cases {step 5e-9}] {*vout has no rising crossings*}
} failed

# A glitch adds a rise and a fall in one cycle; a held output drops both.
foreach {number lambda} {
    8 {t {
        set out [expr {0.3 * sin(2 * acos(-1) * ($t / 0.8e-9 - 0.55))}]
        expr {$t > 6.1e-9 && $t < 6.15e-9 ? -$out : $out}
    }}
    9 {t {
        expr {$t > 6e-9 && $t < 6.8e-9 ? -0.3 : 0.3 * sin(2 * acos(-1) * ($t / 0.8e-9 - 0.55))}
    }}
} {
    test edge-3.$number "a crossing count that differs from the baseline fails, case $number" {
        set dir [write_runs [file join $scratch count$number] {}]
        write_run [file join $dir ripple_step.txt] 10e-9 step 0 0 $lambda
        fails [cli -dir $dir -from $from -cases {step 5e-9}] {*ripple_step.txt: vout has * where the baseline has one each*}
    } failed
}

test edge-3.10 {a run without ripple fails} {
    set dir [write_runs [file join $scratch flat] [list step 10e-9 flat 0.3 1.5]]
    fails [cli -dir $dir -from $from -cases {step 5e-9}] {*no ripple*}
} failed

file delete -force $scratch
cleanupTests
