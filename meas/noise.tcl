#!/usr/bin/env tclsh
# Output noise relative to the carrier, and carrier compression

source [file join [file dirname [file normalize [info script]]] kobmeas.tcl]

kobmeas::run {
    lassign [kobmeas::options $argv {-noise "" -tran "" -f0 1.25e9 -t0 "" -cycles ""
        -gain_db "" -vin_peak ""}] options rest
    if {[llength $rest]} {
        error "unexpected argument [lindex $rest 0]"
    }
    set f0 [kobmeas::number [dict get $options -f0] -f0]
    set t0 [kobmeas::number [dict get $options -t0] -t0]
    set cycles [kobmeas::count [dict get $options -cycles] -cycles 1]
    set gain_db [kobmeas::number [dict get $options -gain_db] -gain_db]
    set vin_peak [kobmeas::number [dict get $options -vin_peak] -vin_peak]
    if {$vin_peak <= 0} {
        error "-vin_peak must be positive"
    }

    # noise density at f0, the deck may write a single point
    set path [dict get $options -noise]
    set noise [kobmeas::read_table $path {frequency onoise} 1]
    if {[catch {kobmeas::interp [dict get $noise frequency] [dict get $noise onoise] $f0} density]} {
        error "$path: $density"
    }
    if {$density <= 0} {
        error "$path: onoise at f0 is not positive"
    }

    # carrier
    set path [dict get $options -tran]
    set tran [kobmeas::read_table $path {time vout}]
    if {[catch {kobmeas::fundamental [dict get $tran time] [dict get $tran vout] \
            $f0 $t0 $cycles} carrier]} {
        error "$path: $carrier"
    }
    if {$carrier <= 0} {
        error "$path: no carrier at f0"
    }

    set carrier_db [expr {20.0 * log10($carrier)}]
    list noise_dbc_hz [expr {20.0 * log10($density) - $carrier_db}] \
        carrier_mv_rms [expr {1e3 * $carrier}] \
        compression_db [expr {$gain_db + 20.0 * log10($vin_peak / sqrt(2.0)) - $carrier_db}]
}
