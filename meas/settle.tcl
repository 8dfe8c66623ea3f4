#!/usr/bin/env tclsh
# Settling time of the output swing after the input ramp

source [file join [file dirname [file normalize [info script]]] kobmeas.tcl]

kobmeas::run {
    lassign [kobmeas::options $argv {-file "" -ramp_end "" -period 0.8e-9 -min_swing ""}] \
        options rest
    if {[llength $rest]} {
        error "unexpected argument [lindex $rest 0]"
    }
    set ramp_end [kobmeas::number [dict get $options -ramp_end] -ramp_end]
    set period [kobmeas::number [dict get $options -period] -period]
    set min_swing [kobmeas::number [dict get $options -min_swing] -min_swing]

    set path [dict get $options -file]
    set table [kobmeas::read_table $path {time vout}]
    if {[catch {kobmeas::settle [dict get $table time] [dict get $table vout] \
            $ramp_end $period $min_swing} settle]} {
        error "$path: $settle"
    }
    list settle_ns [expr {1e9 * $settle}]
}
