# Tests of the tuning table's writer, model/tuning_table.tcl, on run folders that the
# test writes into a temporary folder: a whole grid, then one point missing or broken.

package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model tuning_table.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# One run folder. The model's gain at code c is 10 - |c - best| dB and its peak
# 0.5 + 0.1 c GHz; at a chain point the transistors' peak is 2 % above the model's and
# their gain 1 dB below it.
proc write_run {dir process vdd temp best chain} {
    set folder [file join $dir ${process}_temp_${temp}_vdd_$vdd]
    write_file [file join $folder point.txt] "process $process vdd $vdd temp $temp chain $chain"
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        set fpeak [expr {0.5 + 0.1 * $code}]
        set gain [expr {10.0 - abs($code - $best)}]
        lappend lines "fpeak_ghz_code$code = $fpeak" "gain_db_code$code = $gain"
        if {$chain} {
            lappend lines "chain_fpeak_ghz_code$code = [expr {$fpeak * 1.02}]" \
                "chain_gain_db_code$code = [expr {$gain - 1.0}]"
        }
    }
    lappend lines "best_code = $best" "best_fpeak_ghz = [expr {0.5 + 0.1 * $best}]" "best_gain_db = 10.0" \
        "seconds_op = 2.0" "seconds_model = 0.5"
    if {$chain} {
        lappend lines "chain_best_code = $best" "seconds_chain = 5.0"
    }
    write_file [file join $folder command.log] [join $lines \n]
}

proc write_grid {dir} {
    file delete -force $dir
    set best 1
    foreach process {tt ss ff} {
        foreach vdd {1.08 1.2 1.32} {
            foreach temp {-40.0 27.0 105.0} {
                write_run $dir $process $vdd $temp [expr {$best % 16}] [expr {$vdd == 1.2 && $temp == 27.0}]
                incr best
            }
        }
    }
}

proc run_table {dir out} {
    exec tclsh $::script -runs $dir -command "make tuning-table" -revision abc -date today -out $out
}

set dir [file join [temporaryDirectory] tuning_runs]
set out [file join [temporaryDirectory] tuning_table.rst]

test table-1 {a whole grid gives every point, the chain check and the times} -setup {
    write_grid $dir
    file delete $out
} -body {
    run_table $dir $out
    set channel [open $out r]
    set text [read $channel]
    close $channel
    # ss, 1.2 V, -40 C is the 13th point: best code 13, peak 1.8 GHz
    # chain points: model peak 2 % low (1/1.02 - 1 = -1.96 %), gain 1 dB high
    # times: 27 x 2.5 s for the model, 3 x 5 s for the chain
    list [regexp {\nss      1.2        -40       13        1.800 } $text] \
        [regexp {\ntt      1.2 27 5                5                      -2.0 } $text] \
        [regexp {\+1.00} $text] \
        [regexp {model: both\s+27\s+67.5\s+2.50} $text] \
        [regexp {transistor chain: operating point and AC sweeps 3\s+15.0\s+5.00} $text] \
        [regexp {are 10 times as fast} $text] [regexp {takes 0.50 times} $text]
} -result {1 1 1 1 1 1 1}

test table-2 {a missing point fails and writes nothing} -setup {
    write_grid $dir
    file delete -force [file join $dir ff_temp_105.0_vdd_1.32]
    file delete $out
} -body {
    list [catch {run_table $dir $out} message] [string match {*26 runs for a grid*} $message] \
        [string match {*no run at ff, 1.32 V, 105 C*} $message] [file exists $out]
} -result {1 0 1 0}

test table-3 {a garbled figure fails with its line} -setup {
    write_grid $dir
    write_file [file join $dir tt_temp_27.0_vdd_1.2 command.log] "fpeak_ghz_code0 = 0.5Note: gmin"
} -body {
    list [catch {run_table $dir $out} message] [string match {*line 1 is not a figure*} $message]
} -result {1 1}

test table-4 {a missing figure fails} -setup {
    write_grid $dir
    write_file [file join $dir ss_temp_27.0_vdd_1.2 command.log] "best_code = 3"
} -body {
    list [catch {run_table $dir $out} message] [string match {*no figure best_fpeak_ghz*} $message]
} -result {1 1}

test table-5 {a folder without its point fails} -setup {
    write_grid $dir
    file delete [file join $dir tt_temp_-40.0_vdd_1.08 point.txt]
} -body {
    list [catch {run_table $dir $out} message] [string match {*point.txt: cannot read*} $message]
} -result {1 1}

test table-6 {no runs at all fails} -setup {
    file delete -force $dir
    file mkdir $dir
} -body {
    list [catch {run_table $dir $out} message] [string match {*no runs*} $message]
} -result {1 1}

file delete -force $dir $out
cleanupTests
