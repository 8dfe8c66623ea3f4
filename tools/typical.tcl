#!/usr/bin/env tclsh
# One table of every row of a signoff sim run against its limit

proc fail {message} {
    puts stderr "typical: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Cells of a markdown table line, with signoff's escaped bars kept in the text
proc cells {line} {
    set line [string map {\\| \x01} [string trim $line]]
    set line [string range $line 1 end-1]
    lmap cell [split $line |] {
        string map {\x01 |} [string trim $cell]
    }
}

array set option {-log "" -spec "" -status 0 -benches ""}
foreach {name value} $argv {
    if {![info exists option($name)]} {
        fail "unknown option $name (options: [join [array names option] {, }])"
    }
    set option($name) $value
}
foreach name {-log -spec -benches} {
    if {$option($name) eq ""} {
        fail "option $name is required"
    }
}

# signoff's own lines
# Rows are printed in the order of table.md, one "row NAME, STATUS: ..." each.
# Every other line that starts with a bench's name sums up that bench's runs
# at one point, and names the fault when a run broke.
set names {}
set broken {}
foreach line [split [read_file $option(-log)] \n] {
    if {[regexp {^row ([\w.+-]+), ([^:]+): } $line -> name status]} {
        lappend names $name $status
    } elseif {[regexp {^([\w-]+) (.+?): (.*)$} $line -> bench point summary]
              && $bench in $option(-benches)
              && ![regexp {^\w+=[^,]+(, \w+=[^,]+)*( and \d+ more)?$} $summary]} {
        lappend broken $line
    }
}
if {$option(-status) ni {0 1}} {
    lappend broken "signoff sim ended with status $option(-status)"
}

# table.md
set path [file join $option(-spec) table.md]
if {![file exists $path]} {
    fail "$path is missing, so signoff wrote no table; see $option(-log)"
}
set records [lrange [split [string trim [read_file $path]] \n] 2 end]
if {[llength $records] != [llength $names] / 2} {
    fail "$path has [llength $records] rows and $option(-log) [expr {[llength $names] / 2}]"
}

set lines [list "| Row | Limit | Worst | Unit | Where | Range | Status |" "|---|---|---|---|---|---|---|"]
set counts [dict create met 0 missed 0 {not measured} 0]
set unmeasured {}
foreach record $records {name status} $names {
    lassign [cells $record] about limit worst unit where least greatest shown
    if {![string match "$status*" $shown]} {
        fail "row $name is $status in $option(-log) and $shown in $path"
    }
    set range ""
    if {$least ne $greatest} {
        set range "$least to $greatest"
    }
    set word [lindex [regexp -inline {^(met|missed|measured|not measured)} $shown] 0]
    dict incr counts $word
    if {$word eq "not measured"} {
        lappend unmeasured $name
    }
    lappend lines "| $name | $limit | $worst | $unit | $where | $range | $shown |"
}

puts [join $lines \n]
puts ""
puts "[llength $records] rows: [dict get $counts met] met, [dict get $counts missed] missed,\
    [dict get $counts {not measured}] not measured. Runs and logs in [file dirname $option(-spec)]."

if {[llength $broken]} {
    puts stderr "typical: runs that broke:"
    foreach line $broken {
        puts stderr "  $line"
    }
}
if {[llength $unmeasured]} {
    puts stderr "typical: no figure for [join $unmeasured {, }]; see $option(-log)"
}
exit [expr {[llength $broken] || [llength $unmeasured]}]
