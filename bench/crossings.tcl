#!/usr/bin/env tclsh
# Shortest bench of each block at the crossings of the specification's ranges

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config bench/crossings.toml
set document doc/crossings.rst
set out build/crossings

# Crossings as bench/crossings.toml defines them
set crossings {
    x_ss_cold          -40 1.08 "ss, 1.08 V, -40 C, wcs passives (slow and cold)"
    x_ff_hot_low       105 1.08 "ff, 1.08 V, 105 C, bcs passives (fast and hot at low supply)"
    x_ss_bcs_low_cold  -40 1.08 "ss, 1.08 V, -40 C, bcs passives"
    x_ss_bcs_low_hot   105 1.08 "ss, 1.08 V, 105 C, bcs passives"
    x_ss_bcs_high_cold -40 1.32 "ss, 1.32 V, -40 C, bcs passives"
    x_ss_bcs_high_hot  105 1.32 "ss, 1.32 V, 105 C, bcs passives"
    x_ff_wcs_low_cold  -40 1.08 "ff, 1.08 V, -40 C, wcs passives"
    x_ff_wcs_low_hot   105 1.08 "ff, 1.08 V, 105 C, wcs passives"
    x_ff_wcs_high_cold -40 1.32 "ff, 1.32 V, -40 C, wcs passives"
    x_ff_wcs_high_hot  105 1.32 "ff, 1.32 V, 105 C, wcs passives"
}
set benches {
    tuning     "tuned stages and DAC"
    headroom   "bias block and stack"
    core_start "bias block"
    swing      "CML buffer with the whole chain"
}

# One run
# signoff sim prints its own verdict for every row that the bench feeds, so the
# table keeps those lines as they are. It exits non-zero when a row is missed, so a
# failed exit counts as an error only when no verdict was printed.
proc run_one {bench corner temp vdd} {
    set folder [file join $::out ${bench}_$corner]
    set command [list signoff sim $::config $bench --corner $corner \
        --at temp=$temp --at vdd=$vdd --samples 0 -j 1 --out $folder]
    set failed [catch {exec {*}$command 2>@1} text]
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), (met|missed)[^:]*: (.*)$} $line -> name verdict figure]} {
            lappend rows [list $name $verdict $figure]
        }
    }
    if {![llength $rows]} {
        if {$failed} {
            set lines [lsearch -all -inline -not [split [string trim $text] \n] "child process exited abnormally"]
            return [list error [lindex $lines end]]
        }
        return [list error "no row verdict in the output of [join $command]"]
    }
    return [list ok $rows]
}

# Runs
file mkdir $out
set lines {}
set misses 0
foreach {corner temp vdd description} $crossings {
    foreach {bench block} $benches {
        puts stderr "crossings: $bench at $corner"
        lassign [run_one $bench $corner $temp $vdd] status result
        if {$status eq "error"} {
            incr misses
            lappend lines [list $corner $bench "error: $result"]
            continue
        }
        foreach row $result {
            lassign $row name verdict figure
            if {$verdict ne "met"} {
                incr misses
            }
            lappend lines [list $corner $bench "$name $verdict: $figure"]
        }
    }
}

# Document
set channel [open $document w]
puts $channel "Crossing runs"
puts $channel "============="
puts $channel ""
puts $channel "The shortest bench of each block was run once at the crossings of the specification's"
puts $channel "ranges, by ``make crossings`` on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]."
puts $channel "The tuned stage is the extracted layout, the other blocks are schematics. Each line is"
puts $channel "the verdict that ``signoff sim`` printed for one row at that crossing."
puts $channel ""
puts $channel "Crossings:"
puts $channel ""
foreach {corner temp vdd description} $crossings {
    puts $channel "- ``$corner``: $description"
}
puts $channel ""
puts $channel "Blocks and benches:"
puts $channel ""
foreach {bench block} $benches {
    puts $channel "- ``$bench``: $block"
}
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Crossing"
puts $channel "     - Bench"
puts $channel "     - Row and figure"
foreach line $lines {
    lassign $line corner bench text
    puts $channel "   * - $corner"
    puts $channel "     - $bench"
    puts $channel "     - [string map {* \\* ` \\`} $text]"
}
puts $channel ""
puts $channel "$misses rows missed or runs failed."
close $channel
puts "crossings: $misses rows missed or runs failed, written to $document"
