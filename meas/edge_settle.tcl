#!/usr/bin/env tclsh
# Settling time of the output edges after a supply ramp, one trace per code

source [file join [file dirname [file normalize [info script]]] kobmeas.tcl]

kobmeas::run {
    lassign [kobmeas::options $argv {-ramp_end "" -period 0.8e-9 -tolerance 2e-12}] \
        options paths
    if {![llength $paths]} {
        error "no trace files given"
    }
    set ramp_end [kobmeas::number [dict get $options -ramp_end] -ramp_end]
    set period [kobmeas::number [dict get $options -period] -period]
    set tolerance [kobmeas::number [dict get $options -tolerance] -tolerance]

    set figures {}
    set times {}
    foreach path $paths {
        if {![regexp {code([0-9]+)\.txt$} $path -> code]} {
            error "$path: the file name must end in codeN.txt"
        }
        set table [kobmeas::read_table $path {time vout}]
        if {[catch {kobmeas::edge_settle [dict get $table time] [dict get $table vout] \
                $ramp_end $period $tolerance} settle]} {
            error "$path: $settle"
        }
        lappend times $settle
        lappend figures edge_settle_code${code}_ns [expr {1e9 * $settle}]
    }
    lassign [kobmeas::worst $times max] worst index
    list edge_settle_ns [expr {1e9 * $worst}] {*}$figures
}
