#!/usr/bin/env tclsh
# Shortest bench of each block at the crossings of the specification's ranges

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
package require textutil::adjust

set config bench/crossings.toml
set document doc/crossings.rst
set out build/crossings
set slots 3

# Longest first, so that the three slots run dry together.
set benches {swing tuning headroom core_start}
set shown {tuning headroom core_start swing}
set blocks {
    tuning "tuned stages and DAC"
    headroom "bias block"
    core_start "bias block"
    swing "CML buffer with the whole chain"
}

# Configuration reader

# Only the forms that the sign-off files use are read: tables, arrays of
# tables and key = value. A value spread over several lines is joined and kept
# as text, because no row or corner that is judged here uses one.
proc strip_comment {line} {
    set quote ""
    set index 0
    foreach char [split $line ""] {
        if {$quote ne ""} {
            if {[info exists skip]} {
                unset skip
            } elseif {$char eq "\\" && $quote eq "\""} {
                set skip 1
            } elseif {$char eq $quote} {
                set quote ""
            }
        } elseif {$char eq "\"" || $char eq "'"} {
            set quote $char
        } elseif {$char eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

proc open_brackets {text} {
    regsub -all {"(\\.|[^"\\])*"|'[^']*'} $text "" bare
    expr {[regexp -all {[\[\{]} $bare] - [regexp -all {[\]\}]} $bare]}
}

proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((\\.|[^"\\])*)"$} $text -> inner]} {
        return [subst -nocommands -novariables $inner]
    }
    if {[regexp {^'([^']*)'$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\[(.*)\]$} $text -> inner] && ![regexp {[\[\{]} $inner]} {
        set items {}
        foreach item [regexp -all -inline {"(?:\\.|[^"\\])*"|'[^']*'|[^,\s]+} $inner] {
            lappend items [toml_value $item]
        }
        return $items
    }
    return $text
}

proc read_config {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)"
    }
    set lines [split [read $channel] \n]
    close $channel

    set records {}
    set table ""
    set values [dict create]
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [strip_comment $line]]
        if {$pending ne ""} {
            append pending " " $line
            if {[open_brackets $pending] > 0} {
                continue
            }
            set line $pending
            set pending ""
        }
        if {$line eq ""} {
            continue
        }

        # table headers
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
            lappend records [list $path $table $values]
            set table $name
            set values [dict create]
            continue
        }

        if {![regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "$path: line $number: cannot read \"$line\""
        }
        if {[open_brackets $text] > 0} {
            set pending $line
            continue
        }
        dict set values $key [toml_value $text]
    }
    if {$pending ne ""} {
        error "$path: a value is not closed at the end of the file"
    }
    lappend records [list $path $table $values]

    # included files first
    set top [lindex $records 0 2]
    set included {}
    if {[dict exists $top include]} {
        foreach name [dict get $top include] {
            lappend included {*}[read_config $name]
        }
    }
    concat $included $records
}

# Corners and rows

set records [read_config $config]

set corners {}
set rows {}
set cells {}
foreach record $records {
    lassign $record path table values
    if {$table eq "corner" && $path eq $config} {
        foreach key {name process vdd temp} {
            if {![dict exists $values $key]} {
                error "$config: a corner has no $key"
            }
        }
        lappend corners $values
    }
    if {$table eq "library" && [dict exists $values cells]} {
        set cells [dict get $values cells]
    }

    # rows held at every corner
    if {$table ne "spec" || ![dict exists $values figure]} {
        continue
    }
    if {[dict exists $values stretch] && [dict get $values stretch] eq "true"} {
        continue
    }
    if {[dict exists $values samples] || [dict exists $values corners] || [dict exists $values at]} {
        continue
    }
    lassign [split [dict get $values figure] .] bench figure
    if {$bench in $benches} {
        lappend rows [dict merge {unit ""} $values [dict create bench $bench short $figure]]
    }
}
if {![llength $corners]} {
    error "$config: no corners of its own"
}
foreach bench $benches {
    if {$bench ni [lmap row $rows {dict get $row bench}]} {
        error "no row judges the bench $bench"
    }
}

proc limit_text {row} {
    set unit [dict get $row unit]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "from [dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]"
    } else {
        set text "at most [dict get $row max]"
    }
    string trim "$text $unit"
}

proc passives {corner} {
    set kinds {}
    foreach key {res cap hbt} {
        if {[dict exists $corner $key]} {
            lappend kinds $key [dict get $corner $key]
        }
    }
    set values [lsort -unique [dict values $kinds]]
    if {![llength $values]} {
        return "typical passives"
    }
    if {[llength $values] == 1 && [dict size $kinds] == 3} {
        return "[lindex $values 0] passives"
    }
    join [lmap {key value} $kinds {format "%s %s" $key $value}] ", "
}

proc conditions {corner} {
    dict with corner {
        return "$process, $vdd V, $temp C, [passives $corner]"
    }
}

# Runs

# The circuits may be rebuilt while the runs go on, so the inputs are read
# before and after each run and every distinct state of them is numbered.
set inputs {build/xschem/*.spice build/layout/*.gds design/*.spice bench/*.sp bench/*.spice
    bench/*.ctl meas/*.tcl signoff/*.toml}
set states {}

proc state {} {
    set files [lsort [glob -nocomplain {*}$::inputs]]
    set sums [exec md5sum {*}$files]
    set index [lsearch -exact $::states $sums]
    if {$index < 0} {
        lappend ::states $sums
        set index [expr {[llength $::states] - 1}]
    }
    expr {$index + 1}
}

proc start {job} {
    lassign $job bench corner
    set name [dict get $corner name]

    # With --corner alone, signoff also runs the temperature and supply sweeps of
    # the fast-hot rows at this corner, so both are pinned to the corner's values.
    set command [list signoff sim $::config $bench --corner $name \
        --at temp=[dict get $corner temp] --at vdd=[dict get $corner vdd] \
        --samples 0 -j 1 --out $::out/${bench}_$name]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set ::output($channel) ""
    fileevent $channel readable [list collect $channel $job]
    set ::before($job) [state]
    incr ::running
}

proc collect {channel job} {
    append ::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            append ::output($channel) "\n$message"
        }
    }
    set text $::output($channel)
    unset ::output($channel)

    lassign $job bench corner
    set name [dict get $corner name]
    set log [open $::out/${bench}_$name.log w]
    puts -nonewline $log $text
    close $log

    set result [judge $bench $name $status $text]
    set after [state]
    if {$after == $::before($job)} {
        dict set result revision $after
    } else {
        dict set result revision "$::before($job) to $after"
    }
    dict set ::results [list $bench $name] $result
    incr ::finished
    puts "\[$::finished/$::total\] $bench $name: [dict get $result verdict]"

    incr ::running -1
    if {[llength $::queue]} {
        start [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
    } elseif {!$::running} {
        set ::done 1
    }
}

# Figures and verdict

proc failure {text} {
    dict create figures {} verdict error reason $text
}

proc judge {bench name status text} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lines {}
    foreach line [split $text \n] {
        set label [split [lindex [split $line :] 0]]
        if {[lindex $label 0] eq $bench && [lindex $label 1] eq $name} {
            lappend lines $line
        }
    }

    if {$status == 2 || [llength $lines] == 0} {
        set said [lsearch -inline -glob [split $text \n] "SIGNOFF ERROR*"]
        if {$said eq ""} {
            set said "no figures printed (exit status $status)"
        }
        return [failure $said]
    }
    if {[llength $lines] > 1} {
        return [failure "[llength $lines] runs printed figures, one expected"]
    }

    # name=value pairs, or the message of a run that failed
    regexp {^[^:]*:\s*(.*)$} [lindex $lines 0] -> payload
    set figures [dict create]
    foreach item [split $payload ,] {
        set item [string trim $item]
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $item -> key value] || ![regexp $number $value]} {
            regsub {;\s*see \S+$} $payload "" payload
            return [failure [string trim $payload]]
        }
        dict set figures $key $value
    }

    set shown {}
    set missed {}
    foreach row $::rows {
        if {[dict get $row bench] ne $bench} {
            continue
        }
        set key [dict get $row short]
        if {![dict exists $figures $key]} {
            return [failure "no figure $key"]
        }
        set value [dict get $figures $key]
        if {$key ni [dict keys $shown]} {
            dict set shown $key $value
        }
        set held 1
        if {[dict exists $row min] && $value < [dict get $row min]} {
            set held 0
        }
        if {[dict exists $row max] && $value > [dict get $row max]} {
            set held 0
        }
        # A lone max met only by a negative value points to a broken measure.
        if {![dict exists $row min] && [dict exists $row max] && $value < 0} {
            return [failure "$key = $value, negative under a lone maximum"]
        }
        if {!$held} {
            lappend missed "[dict get $row name] ([limit_text $row])"
        }
    }
    if {[llength $missed]} {
        return [dict create figures $shown verdict missed reason [join $missed ", "]]
    }
    dict create figures $shown verdict met reason ""
}

# Schedule

file mkdir $out
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set total [llength $queue]
set finished 0
set running 0
set results [dict create]
set begun [clock seconds]
state

while {$running < $slots && [llength $queue]} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
}
vwait done
set minutes [expr {round(([clock seconds] - $begun) / 60.0)}]

# Netlists used

set schematic {}
foreach {key result} $results {
    lassign $key bench name
    set log [open $out/${bench}_$name.log r]
    set text [read $log]
    close $log
    if {[regexp {Schematic of ([^;]*);} $text -> list]} {
        lappend schematic [lsort [regexp -all -inline {[\w]+} $list]]
    }
}
set schematic [lsort -unique $schematic]

# Document

proc escape {text} {
    if {$text eq ""} {
        return ""
    }
    string map {* \\* ` \\` | \\|} $text
}

set counts [dict create met 0 missed 0 error 0]
set changed [expr {[llength $states] > 1}]
set table {}
foreach corner $corners {
    set name [dict get $corner name]
    foreach bench $shown {
        set result [dict get $results [list $bench $name]]
        set verdict [dict get $result verdict]
        dict incr counts $verdict
        set figures [join [lmap {key value} [dict get $result figures] {format "%s = %s" $key $value}] ", "]
        if {[dict get $result reason] ne ""} {
            append verdict ": " [dict get $result reason]
        }
        append table "   * - $name\n"
        append table "     - [conditions $corner]\n"
        append table "     - $bench\n"
        append table "     - [escape $figures]\n"
        append table "     - [escape $verdict]\n"
        if {$changed} {
            append table "     - [dict get $result revision]\n"
        }
    }
}

set limits {}
foreach row $rows {
    lappend limits "[dict get $row name] ([dict get $row short] [limit_text $row])"
}
set grouped [dict create]
foreach bench $shown {
    dict lappend grouped [dict get $blocks $bench] $bench
}
set bench_words [lmap {block names} $grouped {format "%s for the %s" [join $names " and "] $block}]
set bench_words "[join [lrange $bench_words 0 end-1] {, }] and [lindex $bench_words end]"

if {[llength $schematic] == 1} {
    set drawn [lmap cell $cells {if {$cell in [lindex $schematic 0]} continue; set cell}]
    if {[llength $drawn]} {
        set netlists "The runs used [join $drawn {, }] as extracted from the layout and the other cells as drawn in their schematics."
    } else {
        set netlists "The runs used the schematics of every cell."
    }
} else {
    set netlists "The cells taken from their schematics changed during the runs; each run's log names them."
}

if {$changed} {
    set changes [expr {[llength $states] - 1}]
    append netlists " The circuits, benches or sign-off files changed [expr {$changes == 1 ? "once" : "$changes times"}]
        while the runs went on. The column Inputs numbers each state of them, 1 being
        the state at the start, and a run that spans a change shows both."
    set inputs_header "\n     - Inputs"
} else {
    append netlists " The circuits, benches and sign-off files stayed the same from the first
        run to the last."
    set inputs_header ""
}

set date [clock format $begun -format %Y-%m-%d]
set took [expr {$minutes == 1 ? "1 minute" : "$minutes minutes"}]

proc paragraph {text} {
    ::textutil::adjust::adjust [regsub -all {\s+} [string trim $text] " "] -length 88
}

set title "Crossing runs"
set intro [paragraph "This document is written by ``make crossings``. The run of $date took $took."]
set scope [paragraph "Each block's shortest bench was run once at the crossings that the
    specification's ranges allow and the locked corners leave out: slow and cold, fast and
    hot at low supply, and passives against transistors, that is slow transistors with
    best-case passives and fast transistors with worst-case passives, each at both supply
    ends and both temperature ends. The slow and cold crossing is the locked corner ss_cold
    again, run so that the table is complete. Mismatch samples are left out."]
set judged [paragraph "The benches are $bench_words. Each row below is judged against the
    rows of the sign-off configuration that hold at every corner: [join $limits {, }].
    $netlists A run that stopped with an error is listed as an error."]
set summary [paragraph "Of [dict size $results] runs, [dict get $counts met] met every row,
    [dict get $counts missed] missed at least one and [dict get $counts error] ended in an
    error."]

set text "$title
[string repeat = [string length $title]]

$intro

$scope

$judged

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Bench
     - Figures
     - Verdict$inputs_header
$table
$summary
"

set channel [open $document w]
puts -nonewline $channel $text
close $channel
puts "$document: [dict get $counts met] met, [dict get $counts missed] missed, [dict get $counts error] errors in $took"
exit [expr {[dict get $counts met] == [dict size $results] ? 0 : 1}]
