#!/usr/bin/env tclsh
# Datasheet plots from the wrdata files of the plot runs

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. meas kobmeas.tcl]

set corners {tt ss_hot ss_cold ff_cold}
set codes 16
set period 0.8e-9
set cycles_shown 4

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Date of the run that wrote a file
proc run_date {path} {
    clock format [file mtime $path] -format "%Y-%m-%d %H:%M"
}

proc quote {text} {
    if {[string first \" $text] >= 0} {
        fail "no double quote may stand in a plot's text: $text"
    }
    return "\"$text\""
}

# Draw one plot into the work folder. Pictures move beside the scripts only
# once every plot is drawn, so doc/plots never mixes two runs.
proc draw {script name settings} {
    global options here drawn
    set draft [file join [dict get $options -work] $name]
    file delete $draft
    set assignments [list "output=[quote $draft]"]
    dict for {key value} $settings {
        if {[string is double -strict $value]} {
            lappend assignments "$key=$value"
        } else {
            lappend assignments "$key=[quote $value]"
        }
    }
    if {[catch {exec gnuplot -e [join $assignments {; }] [file join $here $script] 2>@1} message]
        || $message ne ""} {
        fail "gnuplot $script: $message"
    }
    if {![file exists $draft] || [file size $draft] == 0} {
        fail "gnuplot $script wrote no picture"
    }
    lappend drawn $draft
}

proc figures {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot read ($channel)"
    }
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $channel
    return $values
}

if {[catch {
    kobmeas::options $argv {-corners "" -ripple "" -corners_run "" -ripple_run "" -work "" -out ""}
} result]} {
    fail $result
}
lassign $result options rest
if {[llength $rest]} {
    fail "unexpected argument [lindex $rest 0]"
}
file mkdir [dict get $options -work] [dict get $options -out]
set captions {}
set drawn {}

# Peak frequency of every code at every corner
set table [file join [dict get $options -work] fpeak.dat]
set rows [list "code $corners"]
for {set code 0} {$code < $codes} {incr code} {
    set row $code
    foreach corner $corners {
        set path [file join [dict get $options -corners] tuning $corner ac_code$code.txt]
        if {[catch {
            set data [kobmeas::read_table $path {frequency gdb}]
            dict get [kobmeas::peak [dict get $data frequency] [dict get $data gdb] 0] fpeak
        } fpeak]} {
            fail $fpeak
        }
        lappend row [format %.4f [expr {$fpeak / 1e9}]]
    }
    lappend rows $row
}
set channel [open $table w]
puts $channel [join $rows \n]
close $channel

# Gain at every code, tt
set folder [file join [dict get $options -corners] tuning tt]
set date [run_date [file join $folder ac_code0.txt]]
set run "make plots, signoff sim tuning at tt, $date"
draw gain.gp kobclk_gain_codes.png [dict create folder $folder \
    title "Chain gain against frequency, 16 codes, tt, extracted stage" run $run]
lappend captions kobclk_gain_codes.png [dict get $options -corners_run] tt $date

set run "make plots, signoff sim tuning at [join $corners {, }], $date"
draw fpeak.gp kobclk_fpeak_codes.png [dict create data $table \
    title "Peak frequency against code at four corners, extracted stage" run $run]
lappend captions kobclk_fpeak_codes.png [dict get $options -corners_run] [join $corners {, }] $date

# Restored clock at the corner of least swing
set path [file join [dict get $options -corners] values.csv]
if {[catch {open $path r} channel]} {
    fail "$path: cannot read ($channel)"
}
set worst ""
foreach line [lrange [split [string trim [read $channel]] \n] 1 end] {
    lassign [split $line ,] row where value
    if {$row eq "swing" && $where in $corners && ($worst eq "" || $value < $least)} {
        set worst $where
        set least $value
    }
}
close $channel
if {$worst eq ""} {
    fail "$path holds no swing figure at $corners"
}
set path [file join [dict get $options -corners] swing $worst tran.txt]
if {[catch {kobmeas::read_table $path {time vin vout}} data]} {
    fail $data
}
set stop [expr {1e9 * [lindex [dict get $data time] end]}]
set start [expr {$stop - 1e9 * $cycles_shown * $period}]
set date [run_date $path]
set run "make plots, signoff sim swing at $worst, $date"
set shown [kobmeas::span [dict get $data time] [dict get $data vout] [expr {$start / 1e9}] [expr {$stop / 1e9}]]
set top [expr {1e3 * [tcl::mathfunc::max {*}[lmap value $shown {expr {abs($value)}}]]}]
draw clock.gp kobclk_clock_worst.png [dict create data $path start $start stop $stop top $top \
    title "Restored clock at $worst, least swing of the four corners ([format %.0f $least] mVpp)" run $run]
lappend captions kobclk_clock_worst.png [dict get $options -corners_run] $worst $date

# Edge shift against ripple frequency, tt
# The shifts are edge_shift.tcl's own figures from the run's post.log, in ps/mV.
set folder [file join [dict get $options -ripple] ripple tt]
foreach case {none step 20mhz 100mhz 300mhz} {
    set path [file join $folder ripple_$case.txt]
    if {![file exists $path] || [file size $path] == 0} {
        fail "$path is missing or empty"
    }
}
set shifts [figures [file join $folder post.log]]
set rows [list "mhz kobclk ref"]
foreach name [lsort -dictionary [dict keys $shifts]] {
    if {[regexp {^kobclk_(\d+)mhz_ps_mv$} $name -> mhz]} {
        if {![dict exists $shifts ref_${mhz}mhz_ps_mv]} {
            fail "$folder/post.log has no ref_${mhz}mhz_ps_mv"
        }
        lappend rows "$mhz [dict get $shifts $name] [dict get $shifts ref_${mhz}mhz_ps_mv]"
    }
}
foreach name {kobclk_step_ps_mv ref_step_ps_mv ripple_ratio} {
    if {![dict exists $shifts $name]} {
        fail "$folder/post.log has no $name"
    }
}
if {[llength $rows] < 3} {
    fail "$folder/post.log has fewer than two sine cases"
}
set table [file join [dict get $options -work] ripple.dat]
set channel [open $table w]
puts $channel [join $rows \n]
close $channel
set date [run_date [file join $folder post.log]]
set run "make plots, signoff sim ripple at tt, $date"
draw ripple.gp kobclk_ripple.png [dict create data $table \
    step_kobclk [dict get $shifts kobclk_step_ps_mv] step_ref [dict get $shifts ref_step_ps_mv] \
    title "Edge shift against supply ripple, tt, worst ratio to the inverters [format %.2f [dict get $shifts ripple_ratio]]" run $run]
lappend captions kobclk_ripple.png [dict get $options -ripple_run] tt $date

# Captions
set lines [list "Plots" "=====" "" \
    "Each plot is written by \`\`make plots\`\` from the wrdata files of the runs below," \
    "with the stage extracted from its layout (\`\`make extract\`\`)." ""]
foreach {name command corner date} $captions {
    lappend lines "$name" "    \`\`$command\`\`, corner $corner, $date." ""
}
foreach draft $drawn {
    file rename -force $draft [file join [dict get $options -out] [file tail $draft]]
}
set channel [open [file join [dict get $options -out] captions.rst] w]
puts -nonewline $channel [join $lines \n]
close $channel
