#!/usr/bin/env tclsh
# Own LU.b and wide-metal spacing runsets on one GDS:
#   tclsh rules/check.tcl GDS ?TOP_CELL? ?-reports DIR? ?-netlist SPICE?

proc fail {message} {
    puts stderr "rules: $message"
    exit 1
}

# Arguments
set positional {}
set options {-reports {} -netlist {}}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set argument [lindex $argv $i]
    if {[dict exists $options $argument]} {
        incr i
        if {$i >= [llength $argv]} {
            fail "$argument needs a value"
        }
        dict set options $argument [lindex $argv $i]
    } else {
        lappend positional $argument
    }
}
if {[llength $positional] < 1 || [llength $positional] > 2} {
    fail "usage: tclsh rules/check.tcl GDS ?TOP_CELL? ?-reports DIR? ?-netlist SPICE?"
}
set reports [dict get $options -reports]
set netlist [dict get $options -netlist]
set gds [file normalize [lindex $positional 0]]
set top [expr {[llength $positional] == 2 ? [lindex $positional 1] : [file rootname [file tail $gds]]}]
if {$reports eq ""} {
    set reports [file dirname $gds]
}
if {![file isfile $gds]} {
    fail "no GDS at $gds"
}
if {![file readable $gds]} {
    fail "cannot read $gds"
}
set rules [file dirname [file normalize [info script]]]

# Under signoff, the top cell must be a subcircuit of the netlist being signed off
if {$netlist ne ""} {
    if {[catch {open $netlist r} channel]} {
        fail "cannot read the netlist $netlist"
    }
    set subcircuits {}
    foreach {line name} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} [read $channel]] {
        lappend subcircuits $name
    }
    close $channel
    if {$top ni $subcircuits} {
        fail "$netlist has no subcircuit $top"
    }
}

# Items in a report database, after checking that it is complete and for this cell
proc count_items {path top categories} {
    if {[catch {open $path r} channel]} {
        fail "no report at $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {^\s*<\?xml[^>]*>\s*<report-database>} $text] || ![string match "*</report-database>*" $text]} {
        fail "$path is not a complete report database"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> cell] || $cell ne $top} {
        fail "$path is not a report on $top"
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        fail "$path has no item list"
    }
    foreach category $categories {
        if {![string match "*<name>$category</name>*" $text]} {
            fail "$path lacks the $category category"
        }
    }
    return [regexp -all {<item>} $items]
}

# Each runset writes its own report, which is removed first so that a stale one is never counted.
set runsets {
    lu_b {LU.b}
    wide_metal {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
}
set counts {}
foreach {runset categories} $runsets {
    set report [file join $reports $top.$runset.lyrdb]
    file delete -force $report
    set command [list klayout -b -r [file join $rules $runset.lydrc] \
        -rd gds=$gds -rd top_cell=$top -rd report=[file normalize $report]]
    if {[catch {exec {*}$command 2>@1} log]} {
        puts stderr $log
        fail "klayout failed on $runset.lydrc"
    }
    dict set counts $runset [count_items $report $top $categories]
}

foreach runset [dict keys $counts] {
    puts "${runset}_violations = [dict get $counts $runset]"
}
