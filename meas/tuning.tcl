#!/usr/bin/env tclsh
# Resonance of the tuned load over every code of an AC sweep set

source [file join [file dirname [file normalize [info script]]] kobmeas.tcl]

kobmeas::run {
    lassign [kobmeas::options $argv {-dir "" -codes 16 -f0 1.25e9 -supplies none}] options rest
    if {[llength $rest]} {
        error "unexpected argument [lindex $rest 0]"
    }
    set codes [kobmeas::count [dict get $options -codes] -codes 1]
    set f0 [kobmeas::number [dict get $options -f0] -f0]

    # per code
    set fpeaks {}
    set tables {}
    set gains {}
    set rejections {}
    for {set code 0} {$code < $codes} {incr code} {
        set path [file join [dict get $options -dir] ac_code$code.txt]
        set table [kobmeas::read_table $path {frequency gdb}]
        set freqs [dict get $table frequency]
        set gdb [dict get $table gdb]
        if {[catch {
            set peak [kobmeas::peak $freqs $gdb 0]
            set gain [kobmeas::gain_at $freqs $gdb $f0]
            set third [kobmeas::gain_at $freqs $gdb [expr {3.0 * $f0}]]
        } message]} {
            error "$path: $message"
        }
        lappend fpeaks [dict get $peak fpeak]
        lappend tables $path $table
        lappend gains $gain
        lappend rejections [expr {$gain - $third}]
    }

    # best code has the highest gain at f0
    set best [lindex [kobmeas::worst $gains max] 1]

    # Q only at the best code, where a low-side -3 dB point must exist
    lassign [lrange $tables [expr {2 * $best}] [expr {2 * $best + 1}]] path table
    if {[catch {kobmeas::peak [dict get $table frequency] [dict get $table gdb]} peak]} {
        error "$path: $peak"
    }
    # smallest step of the peak from one code to the next
    set rises {}
    foreach low [lrange $fpeaks 0 end-1] high [lrange $fpeaks 1 end] {
        lappend rises [expr {100.0 * ($high / $low - 1.0)}]
    }

    set best_fpeak [lindex $fpeaks $best]
    set figures [list fpeak_min_ghz [expr {[lindex [kobmeas::worst $fpeaks min] 0] / 1e9}] \
        fpeak_max_ghz [expr {[lindex [kobmeas::worst $fpeaks max] 0] / 1e9}] \
        best_code $best \
        gain_best_db [lindex $gains $best] \
        rejection_db [lindex $rejections $best] \
        best_fpeak_ghz [expr {$best_fpeak / 1e9}] \
        best_q [dict get $peak q] \
        centring_pct [expr {100.0 * abs($best_fpeak / $f0 - 1.0)}]]
    if {[llength $rises]} {
        lappend figures fpeak_rise_min_pct [lindex [kobmeas::worst $rises min] 0]
    }

    # best code's peak at both supply ends, as a change per volt of the mean
    set supplies [dict get $options -supplies]
    if {$supplies ne "none"} {
        if {[llength $supplies] != 2} {
            error "-supplies takes the low and the high supply"
        }
        lassign $supplies low high
        set low [kobmeas::number $low -supplies]
        set high [kobmeas::number $high -supplies]
        if {$high <= $low} {
            error "-supplies must rise: $low $high"
        }
        set ends {}
        foreach end {low high} {
            set path [file join [dict get $options -dir] ac_supply_$end.txt]
            set table [kobmeas::read_table $path {frequency gdb}]
            if {[catch {kobmeas::peak [dict get $table frequency] [dict get $table gdb] 0} peak]} {
                error "$path: $peak"
            }
            lappend ends [dict get $peak fpeak]
        }
        lassign $ends f_low f_high
        lappend figures fpeak_supply_pct_v \
            [expr {100.0 * ($f_high - $f_low) / (0.5 * ($f_high + $f_low)) / ($high - $low)}]
    }
    set figures
}
