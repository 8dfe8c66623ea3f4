# Tests of rules/check.tcl and its two runsets

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules-test-[pid]]
file mkdir $scratch

# Layouts, drawn once by Magic into the scratch folder
proc draw {} {
    global root scratch env
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(RULES_CASES) $scratch
    exec magic -dnull -noconsole -rcfile $magicrc [file join $root tests cases rules draw.tcl] \
        > [file join $scratch magic.log] 2>@1
    return [llength [glob -directory $scratch *.gds]]
}
set drawn [expr {[catch draw message] ? "Magic failed: $message" : "ok"}]
testConstraint drawn [expr {$drawn eq "ok"}]

test rules-0.1 {Magic draws the test layouts} {
    set drawn
} ok

# Run the driver and return exit status, stdout and stderr
proc check {args} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $root rules check.tcl] \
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

# Both counts on a drawn case, as {status lu_b wide_metal}
proc counts {name} {
    lassign [check [file join $::scratch $name.gds]] status out err
    if {$status != 0} {
        return "exit status $status: $err"
    }
    if {![regexp {^lu_b_violations = (\d+)\nwide_metal_violations = (\d+)$} $out -> lu_b wide]} {
        return "stdout: $out"
    }
    list $status $lu_b $wide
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

# LU.b, 1 um tie with 0.3 um N+ strips at the given gap

set number 0
foreach {name expected about} {
    lu_b_left_19      0 {N+ 19 um left of the tie}
    lu_b_right_19     0 {N+ 19 um right of the tie}
    lu_b_left_21      1 {N+ 21 um left of the tie}
    lu_b_right_21     1 {N+ 21 um right of the tie}
    lu_b_straddle     1 {N+ from 19 um to 21 um, flagged once beyond 20 um}
    lu_b_in_nwell     0 {N+ in an n-well 23 um away}
    lu_b_diagonal_18  0 {N+ 13 um by 13 um from the tie's corner}
    lu_b_diagonal_21  1 {N+ 15 um by 15 um from the tie's corner}
    lu_b_between      0 {N+ between two ties 40 um apart}
} {
    test rules-1.[incr number] $about -constraints drawn -body {
        counts $name
    } -result [list 0 $expected 0]
}

# Wide-metal spacing, Metal1 to Metal5

# The width limits are taken on Metal1 and Metal2 only, since Metal3 to Metal5
# share Metal2's rules and each case costs two KLayout starts.
set number 0
foreach level {m1 m2 m3 m4 m5} {
    foreach {case expected about} {
        e_clean       0 {at the space on both sides of a 1 um line}
        e_left        1 {under the space on the left of a 1 um line}
        e_right       1 {under the space on the right of a 1 um line}
        e_short       0 {under the space over a 0.8 um run}
        e_at_width    0 {under the space beside a line of exactly the width}
        e_over_width  1 {under the space beside a line 0.02 um over the width}
        f_clean       0 {0.6 um beside a 12 um line over a 12 um run}
        f_tight       1 {0.4 um beside a 12 um line over a 12 um run}
        f_short       0 {0.4 um beside a 12 um line over an 8 um run}
        f_at_width    0 {0.4 um beside a 10 um line over a 12 um run}
    } {
        if {$level ni {m1 m2} && [string match *_width $case]} {
            continue
        }
        test rules-2.[incr number] "$level: $about" -constraints drawn -body {
            counts ${level}_$case
        } -result [list 0 0 $expected]
    }
}

# TopMetal2, 6 um line with 2 um neighbours

set number 0
foreach {name expected about} {
    tm2_clean     0 {5 um on both sides over a 60 um run}
    tm2_left      1 {4 um on the left over a 60 um run}
    tm2_right     1 {4 um on the right over a 60 um run}
    tm2_short     0 {4 um over a 40 um run}
    tm2_at_width  0 {4 um beside a line of exactly 5 um}
} {
    test rules-3.[incr number] "TopMetal2: $about" -constraints drawn -body {
        counts $name
    } -result [list 0 0 $expected]
}

# Failures

test rules-4.1 {a missing GDS fails} {
    fails [check [file join $scratch missing.gds]] "*no GDS*"
} failed

test rules-4.2 {random bytes fail in KLayout} {
    set path [file join $scratch garbled.gds]
    expr {srand(4242)}
    set channel [open $path wb]
    for {set i 0} {$i < 4096} {incr i} {
        puts -nonewline $channel [binary format c [expr {int(rand() * 256) - 128}]]
    }
    close $channel
    fails [check $path] "*klayout failed*"
} failed

test rules-4.3 {a GDS cut in half fails in KLayout} -constraints drawn -body {
    set channel [open [file join $scratch m1_f_clean.gds] rb]
    set bytes [read $channel]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
    fails [check $path] "*klayout failed*"
} -result failed

test rules-4.4 {a top cell that the GDS lacks fails} -constraints drawn -body {
    fails [check [file join $scratch lu_b_left_19.gds] kobclk_stage] "*klayout failed*"
} -result failed

# KLayout exits with 0 when it cannot write the report, so the driver must notice.
test rules-4.5 {a report folder that does not exist fails} -constraints drawn -body {
    fails [check [file join $scratch lu_b_left_19.gds] -reports [file join $scratch nowhere]] "*no report*"
} -result failed

test rules-4.6 {a top cell given by name and found in the netlist is checked} -constraints drawn -body {
    file copy -force [file join $scratch lu_b_left_21.gds] [file join $scratch renamed.gds]
    set netlist [file join $scratch cells.spice]
    set channel [open $netlist w]
    puts $channel "* cells\n.subckt other a b\n.ends\n.SUBCKT lu_b_left_21 vss\n.ends"
    close $channel
    lindex [check [file join $scratch renamed.gds] lu_b_left_21 -netlist $netlist] 1
} -result "lu_b_violations = 1\nwide_metal_violations = 0"

test rules-4.7 {a top cell that the netlist lacks fails} -constraints drawn -body {
    set netlist [file join $scratch other.spice]
    set channel [open $netlist w]
    puts $channel "* cells\n.subckt lu_b_left_2 vss\n.ends"
    close $channel
    fails [check [file join $scratch lu_b_left_21.gds] -netlist $netlist] "*no subcircuit lu_b_left_21*"
} -result failed

file delete -force $scratch
cleanupTests
