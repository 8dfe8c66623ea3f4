#!/usr/bin/env tclsh
# One point of the tuning table: the model over every code at the corner, supply and
# temperature that signoff gives (make tuning-table runs the grid).
#
# The model's values come from the repeater's operating point at each code and from
# lone device copies at its node voltages (model/bench.tcl). The model chain then
# gives each code's peak frequency and its gain at 1.25 GHz. At the points named by
# -chain_at (supply/temperature pairs) the transistor chain runs the same AC sweeps
# too, so that its time and its figures stand beside the model's from the same run.
#
# Figures: fpeak_ghz_codeN and gain_db_codeN of the model, best_code (highest gain at
# 1.25 GHz, as the tuning bench picks it), best_fpeak_ghz, best_gain_db, seconds_op (the
# repeater's operating point and the lone copies), seconds_model (the model's 16 AC
# runs); at a -chain_at point also chain_fpeak_ghz_codeN, chain_gain_db_codeN,
# chain_best_code and seconds_chain (the transistor chain's operating point and AC
# runs over the 16 codes). point.txt in the run's folder names the point.

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

namespace eval tuning {
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable f0 1.25e9
}

# Wall-clock seconds of the ngspice runs since the last call
proc tuning::lap {} {
    set seconds $bench::ngspice_seconds
    set bench::ngspice_seconds 0.0
    return $seconds
}

# Peak frequency and gain at f0 of one gain file, as the tuning bench reads them
proc tuning::read_gain {path} {
    variable f0
    set table [kobmeas::read_table $path {frequency gdb}]
    if {[catch {
        set peak [kobmeas::peak [dict get $table frequency] [dict get $table gdb] 0]
        set gain [kobmeas::gain_at [dict get $table frequency] [dict get $table gdb] $f0]
    } message]} {
        error "$path: $message"
    }
    list [dict get $peak fpeak] $gain
}

# Figures of 16 gain files under a prefix: per code, and the best code
proc tuning::figures {prefix files} {
    set figures {}
    set gains {}
    set fpeaks {}
    foreach code [dict keys $files] {
        lassign [read_gain [dict get $files $code]] fpeak gain
        lappend fpeaks $fpeak
        lappend gains $gain
        lappend figures ${prefix}fpeak_ghz_code$code [expr {$fpeak / 1e9}] ${prefix}gain_db_code$code $gain
    }
    set best [lindex [kobmeas::worst $gains max] 1]
    lappend figures ${prefix}best_code $best
    list $figures $best [lindex $fpeaks $best] [lindex $gains $best]
}

proc tuning::main {argv} {
    variable codes
    global env
    lassign [kobmeas::options $argv {-chain_at ""}] options rest
    if {[llength $rest]} {
        error "unexpected argument [lindex $rest 0]"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set: run the table from signoff (make tuning-table)"
        }
    }
    set chain 0
    foreach point [dict get $options -chain_at] {
        if {![regexp {^([0-9.]+)/(-?[0-9.]+)$} $point -> vdd temp]} {
            error "-chain_at: \"$point\" is not supply/temperature"
        }
        if {abs($vdd - $env(SIGNOFF_VDD)) < 1e-6 && abs($temp - $env(SIGNOFF_TEMP)) < 1e-6} {
            set chain 1
        }
    }
    if {![file exists [file join $::root build model kobclk_ai.osdi]]} {
        error "build/model/kobclk_ai.osdi is missing: make model"
    }
    set dir $env(SIGNOFF_DIR)
    set circuit [bench::circuit $env(SIGNOFF_NETLIST)]
    cd $dir
    # the point, for the table's rows
    bench::write [file join $dir point.txt] \
        "process $env(SIGNOFF_PROCESS) vdd $env(SIGNOFF_VDD) temp $env(SIGNOFF_TEMP) chain $chain"

    # the model's values: operating point and lone copies
    lap
    set log [bench::ngspice [bench::write [file join $dir op.sp] [bench::rig_deck $circuit $codes 0 0]]]
    set voltages [bench::read_voltages $log [bench::nodes_of $circuit] $codes]
    set side [bench::side_values $circuit $voltages $dir]
    set seconds_op [lap]

    # the model chain at every code
    set files [dict create]
    foreach code $codes {
        set params [bench::code_params $circuit $side $code]
        bench::ngspice [bench::write [file join $dir model_code$code.sp] [bench::model_deck $code $params 0]]
        dict set files $code [file join $dir model_gain_code$code.txt]
    }
    set seconds_model [lap]
    lassign [figures "" $files] figures best fpeak gain
    lappend figures best_fpeak_ghz [expr {$fpeak / 1e9}] best_gain_db $gain \
        seconds_op $seconds_op seconds_model $seconds_model

    # the transistor chain at the same point
    if {$chain} {
        bench::ngspice [bench::write [file join $dir chain.sp] [bench::rig_deck $circuit $codes 1 0]]
        set seconds_chain [lap]
        set files [dict create]
        foreach code $codes {
            dict set files $code [file join $dir gain_code$code.txt]
        }
        lappend figures {*}[lindex [figures chain_ $files] 0] seconds_chain $seconds_chain
    }
    return $figures
}

kobmeas::run {tuning::main $argv}
