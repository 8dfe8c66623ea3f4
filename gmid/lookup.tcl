#!/usr/bin/env tclsh
# Interpolate a gm/ID table at one gm/ID

proc fail {message} {
    puts stderr "lookup: $message"
    exit 1
}

if {$argc != 3} {
    puts stderr "usage: tclsh gmid/lookup.tcl DEVICE L GM_ID   (for example: sg13_lv_nmos 0.13 12)"
    exit 2
}
lassign $argv device length target
if {![string is double -strict $length] || ![string is double -strict $target] || $target <= 0} {
    fail "L and GM_ID must be positive numbers"
}
set here [file dirname [file normalize [info script]]]

# Table for this device and length
set table ""
set available {}
foreach path [lsort [glob -nocomplain -directory $here ${device}_l*.tsv]] {
    if {[regexp {_l([0-9.]+)\.tsv$} $path -> table_length]} {
        lappend available $table_length
        if {abs($table_length - $length) < 1e-6} {
            set table $path
            set label $table_length
        }
    }
}
if {$table eq ""} {
    if {[llength $available] == 0} {
        fail "no tables for $device in $here (run tclsh gmid/gmid.tcl)"
    }
    fail "no $device table at L = $length um, tables exist for L = [join $available {, }] um"
}

set length $label

set handle [open $table r]
set header {}
set rows {}
foreach line [split [read $handle] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {$header eq ""} {
        set header [split $line \t]
        continue
    }
    lappend rows [split $line \t]
}
close $handle
foreach name {vgs_v gm_id id_w ft_hz gm_gds} {
    set column($name) [lsearch -exact $header $name]
    if {$column($name) < 0} {
        fail "[file tail $table] has no $name column"
    }
}
proc value {row name} {
    global column
    lindex $row $column($name)
}

# Strong-inversion side of the gm/ID peak
set peak 0
for {set index 1} {$index < [llength $rows]} {incr index} {
    if {[value [lindex $rows $index] gm_id] > [value [lindex $rows $peak] gm_id]} {
        set peak $index
    }
}
set peak_row [lindex $rows $peak]
if {$target > [value $peak_row gm_id]} {
    fail [format "gm/ID %g is above the peak of %.2f (at VGS %.2f V) for %s l=%s" \
        $target [value $peak_row gm_id] [value $peak_row vgs_v] $device $length]
}
set found -1
for {set index $peak} {$index < [llength $rows] - 1} {incr index} {
    set upper [value [lindex $rows $index] gm_id]
    set lower [value [lindex $rows [expr {$index + 1}]] gm_id]
    if {$upper >= $target && $target >= $lower} {
        set found $index
        break
    }
}
if {$found < 0} {
    set last_row [lindex $rows end]
    fail [format "gm/ID %g is below the lowest value of %.2f (at VGS %.2f V) for %s l=%s" \
        $target [value $last_row gm_id] [value $last_row vgs_v] $device $length]
}

# Interpolation
# ID/W and fT change by decades in weak inversion, so they are interpolated on a log scale.
set first [lindex $rows $found]
set second [lindex $rows [expr {$found + 1}]]
set step [expr {[value $second gm_id] - [value $first gm_id]}]
set fraction [expr {$step == 0 ? 0.0 : ($target - [value $first gm_id]) / $step}]
proc linear {first second fraction name} {
    set a [value $first $name]
    set b [value $second $name]
    expr {$a + $fraction * ($b - $a)}
}
proc logarithmic {first second fraction name} {
    set a [value $first $name]
    set b [value $second $name]
    expr {exp(log($a) + $fraction * (log($b) - log($a)))}
}
set vgs [linear $first $second $fraction vgs_v]
set id_w [logarithmic $first $second $fraction id_w]
set ft [logarithmic $first $second $fraction ft_hz]
set gm_gds [linear $first $second $fraction gm_gds]

puts "vgs_v\tid_w\tft_hz\tgm_gds"
puts [format "%.4f\t%.4g\t%.4g\t%.4g" $vgs $id_w $ft $gm_gds]
puts [format "gm/ID %g, VGS %.3f V, ID/W %.3g A/m, fT %.3g GHz, gm/gds %.3g (%s l=%s table)" \
    $target $vgs $id_w [expr {$ft / 1e9}] $gm_gds $device $length]
