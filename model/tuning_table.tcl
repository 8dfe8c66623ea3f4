#!/usr/bin/env tclsh
# Writes the tuning table (doc/tuning_table.rst) from the runs of model/tuning.tcl that
# make tuning-table leaves under build/tuning. Every point of the grid must be there
# with every figure, or nothing is written.
#
#   tclsh model/tuning_table.tcl -runs DIR -command "..." -revision REV -out FILE

source [file join [file dirname [file dirname [file normalize [info script]]]] meas kobmeas.tcl]

namespace eval table {
    variable processes {tt ss ff}
    variable supplies {1.08 1.2 1.32}
    variable temperatures {-40 27 105}
    variable codes 16
}

proc table::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Figures of one run: every line must be "name = number"
proc table::read_figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [string trim [read_file $path]] \n] {
        incr number
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: line $number is not a figure: \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc table::need {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where: no figure $name"
        }
    }
}

# Every run folder, keyed by process, supply and temperature
proc table::read_runs {dir} {
    variable codes
    set runs [dict create]
    set folders [glob -nocomplain -type d -directory $dir *]
    if {![llength $folders]} {
        error "$dir: no runs (make tuning-table)"
    }
    foreach folder $folders {
        set point [read_file [file join $folder point.txt]]
        if {![regexp {^process (\S+) vdd (\S+) temp (\S+) chain ([01])$} [string trim $point] -> process vdd temp chain]} {
            error "[file join $folder point.txt]: not a point: \"[string trim $point]\""
        }
        set key [list $process [format %g $vdd] [format %g $temp]]
        if {[dict exists $runs $key]} {
            error "$folder: a second run of $key"
        }
        set figures [read_figures [file join $folder command.log]]
        set names {best_code best_fpeak_ghz best_gain_db seconds_op seconds_model}
        for {set code 0} {$code < $codes} {incr code} {
            lappend names fpeak_ghz_code$code gain_db_code$code
            if {$chain} {
                lappend names chain_fpeak_ghz_code$code chain_gain_db_code$code
            }
        }
        if {$chain} {
            lappend names chain_best_code seconds_chain
        }
        need $figures $names $folder
        dict set runs $key [dict merge $figures [dict create chain $chain]]
    }
    return $runs
}

proc table::grid {runs} {
    variable processes
    variable supplies
    variable temperatures
    set keys {}
    foreach process $processes {
        foreach vdd $supplies {
            foreach temp $temperatures {
                set key [list $process [format %g $vdd] [format %g $temp]]
                if {![dict exists $runs $key]} {
                    error "no run at $process, $vdd V, $temp C"
                }
                lappend keys $key
            }
        }
    }
    if {[dict size $runs] != [llength $keys]} {
        error "[dict size $runs] runs for a grid of [llength $keys] points"
    }
    return $keys
}

# reStructuredText simple table from a header and rows of cells
proc table::simple {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    set format [join [lmap width $widths {string cat %- $width s}]]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    join $lines \n
}

proc table::point_cells {key} {
    lassign $key process vdd temp
    list $process $vdd $temp
}

proc table::main {argv} {
    variable codes
    lassign [kobmeas::options $argv {-runs "" -command "" -revision "" -date "" -out ""}] options rest
    if {[llength $rest]} {
        error "unexpected argument [lindex $rest 0]"
    }
    set runs [read_runs [dict get $options -runs]]
    set keys [grid $runs]
    set code_header {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend code_header $code
    }

    # best code, range
    set rows {}
    foreach key $keys {
        set run [dict get $runs $key]
        lappend rows [list {*}[point_cells $key] [dict get $run best_code] \
            [format %.3f [dict get $run best_fpeak_ghz]] [format %.2f [dict get $run best_gain_db]] \
            [format %.3f [dict get $run fpeak_ghz_code0]] [format %.3f [dict get $run fpeak_ghz_code[expr {$codes - 1}]]]]
    }
    set best [simple {Process {Supply (V)} {Temp. (C)} {Best code} {Its peak (GHz)} {Gain at 1.25 GHz (dB)} {Code 0 peak (GHz)} {Code 15 peak (GHz)}} $rows]

    # per code
    foreach {name figure format} {fpeaks fpeak_ghz_code %.3f gains gain_db_code %.1f} {
        set rows {}
        foreach key $keys {
            set run [dict get $runs $key]
            lappend rows [list {*}[point_cells $key] {*}[lmap code $code_header {format $format [dict get $run $figure$code]}]]
        }
        set $name [simple [list Process V C {*}$code_header] $rows]
    }

    # model against the transistor chain, and the times
    set rows {}
    set model_seconds 0.0
    set op_seconds 0.0
    set chain_seconds 0.0
    set chain_points 0
    set check_model 0.0
    set check_op 0.0
    foreach key $keys {
        set run [dict get $runs $key]
        set op_seconds [expr {$op_seconds + [dict get $run seconds_op]}]
        set model_seconds [expr {$model_seconds + [dict get $run seconds_model]}]
        if {![dict get $run chain]} {
            continue
        }
        incr chain_points
        set chain_seconds [expr {$chain_seconds + [dict get $run seconds_chain]}]
        set check_op [expr {$check_op + [dict get $run seconds_op]}]
        set check_model [expr {$check_model + [dict get $run seconds_model]}]
        set errors {}
        set differences {}
        foreach code $code_header {
            lappend errors [expr {100.0 * ([dict get $run fpeak_ghz_code$code] / [dict get $run chain_fpeak_ghz_code$code] - 1.0)}]
            lappend differences [expr {[dict get $run gain_db_code$code] - [dict get $run chain_gain_db_code$code]}]
        }
        lassign [kobmeas::worst [lmap error $errors {expr {abs($error)}}] max] worst_error worst_code
        lassign [kobmeas::worst [lmap difference $differences {expr {abs($difference)}}] max] worst_difference difference_code
        lappend rows [list {*}[point_cells $key] [dict get $run best_code] [dict get $run chain_best_code] \
            [format %+.1f [lindex $errors $worst_code]] $worst_code \
            [format %+.2f [lindex $differences $difference_code]] $difference_code]
    }
    if {!$chain_points} {
        error "no run has the transistor chain beside the model"
    }
    set check [simple {Process V C {Best code, model} {Best code, transistors} {Largest peak error (%)} {At code} {Largest gain difference (dB)} {At code}} $rows]
    set points [llength $keys]
    set model_point [expr {($op_seconds + $model_seconds) / $points}]
    set sweep_point [expr {$model_seconds / $points}]
    set chain_point [expr {$chain_seconds / $chain_points}]
    set times [simple {What {Points} {Seconds} {Seconds a point}} [list \
        [list "model: operating point and lone copies" $points [format %.1f $op_seconds] [format %.2f [expr {$op_seconds / $points}]]] \
        [list "model: AC sweeps of the 16 codes" $points [format %.1f $model_seconds] [format %.2f $sweep_point]] \
        [list "model: both" $points [format %.1f [expr {$op_seconds + $model_seconds}]] [format %.2f $model_point]] \
        [list "transistor chain: operating point and AC sweeps" $chain_points [format %.1f $chain_seconds] [format %.2f $chain_point]]]]

    # No title: the datasheet includes the file under its own heading.
    set lines [list \
        ".. Generated file: written by model/tuning_table.tcl from the runs of model/tuning.tcl" \
        "   that make tuning-table starts. Edit the generators, not this file. doc/datasheet.rst" \
        "   includes it under its heading Tuning table." "" \
        "Run: \`\`[dict get $options -command]\`\` on [dict get $options -date], revision [dict get $options -revision]," \
        "with the tuned stages extracted from the layout and the other blocks as schematics. The" \
        "specification's corners tt, ss_hot and ff_cold give the processes tt, ss (with the kit's" \
        "worst-case passives) and ff (with its best case), and --at sets supply and temperature at" \
        "each. Peak frequencies and gains" \
        "are the Verilog-A model's (the datasheet's section Tuning table), from parameters taken at each code" \
        "from the repeater's operating point and lone copies of its devices; the gain is that of" \
        "the chain from the source's pins to the CML output with the next repeater as load. The" \
        "best code has the highest gain at 1.25 GHz, as the tuning bench picks it." "" \
        "Best code at each point" "~~~~~~~~~~~~~~~~~~~~~~~" "" $best "" \
        "Peak frequency (GHz) at each code" "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~" "" $fpeaks "" \
        "Gain at 1.25 GHz (dB) at each code" "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~" "" $gains "" \
        "Model against the transistor chain" "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~" "" \
        "At the points below the same run also swept the transistor chain over the 16 codes." \
        "Errors are the model's less the transistors'." "" $check "" \
        "Time" "~~~~" "" \
        "Wall-clock seconds of the ngspice runs, one thread each, measured in this run while the" \
        "grid's points ran side by side on 8 cores." "" $times "" \
        [format "The model's sweeps are %.0f times as fast as the transistor chain's operating point" [expr {$chain_point / $sweep_point}]] \
        [format "and sweeps (%.2f against %.2f s a point). With the operating point and the lone" $sweep_point $chain_point] \
        [format "copies that give its values at each code, the model takes %.2f times the transistor" [expr {$model_point / $chain_point}]] \
        [format "chain's time (%.2f against %.2f s a point)." $model_point $chain_point] \
        ""]
    set out [dict get $options -out]
    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return {}
}

kobmeas::run {table::main $argv}
