#!/usr/bin/env tclsh
# Worst ringing after stimulus edges over a set of runs, one file per code

source [file join [file dirname [file normalize [info script]]] kobmeas.tcl]

kobmeas::run {
    lassign [kobmeas::options $argv {-edges "" -from "" -to "" -columns "" -name ""}] \
        options files
    set name [dict get $options -name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "-name must be a plain identifier, not \"$name\""
    }
    if {![llength $files]} {
        error "no input files"
    }
    set edges [lmap edge [dict get $options -edges] {kobmeas::number $edge -edges}]
    set from [kobmeas::number [dict get $options -from] -from]
    set to [kobmeas::number [dict get $options -to] -to]
    set columns [dict get $options -columns]

    set worst_per_file {}
    foreach path $files {
        set table [kobmeas::read_table $path [list time {*}$columns]]
        set deviations {}
        foreach edge $edges {
            foreach column $columns {
                if {[catch {kobmeas::ringing [dict get $table time] \
                        [dict get $table $column] $edge $from $to} deviation]} {
                    error "$path: $column: $deviation"
                }
                lappend deviations $deviation
            }
        }
        lappend worst_per_file [lindex [kobmeas::worst $deviations max] 0]
    }

    lassign [kobmeas::worst $worst_per_file max] deviation code
    list $name [expr {1e3 * $deviation}] ${name}_code $code
}
