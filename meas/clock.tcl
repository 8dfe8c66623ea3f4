#!/usr/bin/env tclsh
# Clock figures of one transient run: swing, missed cycles, duty and delay

source [file join [file dirname [file normalize [info script]]] kobmeas.tcl]

kobmeas::run {
    set names {swing_min_mvpp cycles_missed duty_pct delay_ns}
    lassign [kobmeas::options $argv [list -file "" -lead 20 -cycles 100 \
        -period 0.8e-9 -figures $names]] options rest
    if {[llength $rest]} {
        error "unexpected argument [lindex $rest 0]"
    }
    set lead [kobmeas::count [dict get $options -lead] -lead]
    set judged [kobmeas::count [dict get $options -cycles] -cycles 1]
    set period [kobmeas::number [dict get $options -period] -period]
    foreach name [dict get $options -figures] {
        if {$name ni $names} {
            error "unknown figure $name (figures: [join $names {, }])"
        }
    }

    set path [dict get $options -file]
    set table [kobmeas::read_table $path {time vin vout}]
    if {[catch {kobmeas::cycles [dict get $table time] [dict get $table vin] \
            [dict get $table vout] $lead $judged} result]} {
        error "$path: $result"
    }

    # input clock must match the deck
    set measured [dict get $result period]
    if {abs($measured - $period) > 0.05 * $period} {
        error "$path: vin period is [format %.4f [expr {$measured * 1e9}]] ns,\
            -period gives [format %.4f [expr {$period * 1e9}]] ns"
    }

    set values [dict create \
        swing_min_mvpp [expr {1e3 * [dict get $result swing_min]}] \
        cycles_missed [dict get $result missed] \
        duty_pct [dict get $result duty_worst] \
        delay_ns [expr {1e9 * [dict get $result delay]}]]
    set figures {}
    foreach name [dict get $options -figures] {
        if {[dict get $values $name] eq ""} {
            error "$path: every judged cycle missed, so $name is undefined"
        }
        lappend figures $name [dict get $values $name]
    }
    set figures
}
