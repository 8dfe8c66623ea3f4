# Extraction of the drawn stage for simulation, with parallel fingers merged.
#   magic -dnull -noconsole -rcfile $MAGICRC layout/extract.tcl
# Run from the project root after make layout and make netlists; writes
# build/extracted/kobclk_stage.spice with the schematic's port order.
#
# Magic writes a device for every finger. Fingers of the same width and length that share
# gate, bulk and the pair of diffusion nets are written here as one finger with m, carrying
# the mean of their diffusion areas and perimeters. ngspice's m multiplies currents and
# charges exactly, so this simulates as the fingers do at a fraction of the cost. Under
# mismatch the kit divides the threshold and mobility terms by the root of m as it would
# average them over the fingers, but draws the width and length offsets once for the
# group, which makes those two larger than for fingers drawn apart. A single device with ng fingers would not: for the pair's 40 um in
# 2 um fingers at 0.6 V, the kit's PSP gives it 31 % less gate capacitance than the same
# fingers apart. Every coupling and ground capacitance is kept (cthresh 0); wire resistance
# is not extracted.

crashbackups stop
drc off
file mkdir build/extracted
cd build/extracted

gds readonly true
gds read ../layout/kobclk_stage.gds
load kobclk_stage
select top cell
expand

# Flat, so that every finger gets its own diffusion areas rather than its subcell's node
flatten kobclk_stage_flat
load kobclk_stage_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice cthresh 0
ext2spice merge none
ext2spice -o kobclk_stage.raw.spice

# parallel fingers
proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "unreadable value $text"
}

proc merge_fingers {lines} {
    set order {}
    set devices [dict create]
    set others {}
    foreach line $lines {
        if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
                $line -> drain gate source bulk model rest]} {
            lappend others $line
            continue
        }
        set params [dict create]
        foreach item $rest {
            lassign [split $item =] name text
            dict set params [string tolower $name] [value $text]
        }
        if {[lsort [dict keys $params]] ne {ad as l pd ps w}} {
            error "a finger needs exactly w, l, ad, as, pd and ps: $line"
        }
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk [dict get $params w] [dict get $params l] {*}$ends]
        if {![dict exists $devices $key]} {
            lappend order $key
            dict set devices $key [dict create drain $drain source $source count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set device [dict get $devices $key]
        # a finger drawn the other way round brings its areas to the other side
        if {$drain eq [dict get $device drain]} {
            set sides {ad ad as as pd pd ps ps}
        } else {
            set sides {ad as as ad pd ps ps pd}
        }
        foreach {from to} $sides {
            dict set device $to [expr {[dict get $device $to] + [dict get $params $from]}]
        }
        dict incr device count
        dict set devices $key $device
    }
    set merged {}
    set index 0
    foreach key $order {
        lassign $key model gate bulk width length
        set device [dict get $devices $key]
        set count [dict get $device count]
        set mean {}
        foreach name {ad as pd ps} {
            lappend mean [expr {[dict get $device $name] / $count}]
        }
        lappend merged [format "XM%d %s %s %s %s %s w=%.6g l=%.6g ad=%.6g as=%.6g pd=%.6g ps=%.6g m=%d pre_layout=0" \
            $index [dict get $device drain] $gate [dict get $device source] $bulk $model \
            $width $length {*}$mean $count]
        incr index
    }
    return [list $merged $others]
}

proc write_netlist {} {
    # ports in the schematic's order
    set schematic [open ../xschem/kobclk_stage.spice]
    set ports {}
    foreach line [split [read $schematic] \n] {
        if {[string match -nocase ".subckt kobclk_stage *" $line]} {
            set ports [lrange $line 2 end]
        }
    }
    close $schematic
    set raw [open kobclk_stage.raw.spice]
    set text [read $raw]
    close $raw
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set body {}
    set header ""
    foreach line $lines {
        if {[string match -nocase ".subckt kobclk_stage_flat *" $line]} {
            set header $line
        } elseif {$line ne "" && ![string match -nocase ".ends*" $line] && ![string match "\\**" $line]} {
            lappend body $line
        }
    }
    # Magic lists the labelled inner nets among the ports; they stay inner nets here.
    set missing {}
    foreach port $ports {
        if {$port ni [lrange $header 2 end]} {
            lappend missing $port
        }
    }
    if {$ports eq "" || [llength $missing]} {
        error "ports [join $missing {, }] of the schematic are not labelled in the layout"
    }
    lassign [merge_fingers $body] merged others
    if {![llength $merged]} {
        error "no transistor in the extracted stage"
    }

    # Pieces that only capacitors touch get 1e15 Ohm to vss, or the operating point is singular.
    set joined [dict create]
    foreach port $ports {
        dict set joined $port 1
    }
    set touched {}
    foreach line [concat $merged $others] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string toupper [string index $line 0]] {
            C {
                lappend touched {*}[lrange $fields 1 2]
            }
            X {
                foreach net [lrange $fields 1 end] {
                    if {[string match *=* $net] || [regexp -nocase {^(sg13_|cap_|rppd|rhigh|rsil)} $net]} {
                        break
                    }
                    dict set joined $net 1
                }
            }
            default {
                error "unread line: $line"
            }
        }
    }
    set floating {}
    foreach net [lsort -unique $touched] {
        if {![dict exists $joined $net]} {
            lappend floating "Rfloat[llength $floating] $net vss 1e15"
        }
    }

    set out [open kobclk_stage.spice w]
    puts $out "* kobclk_stage extracted by layout/extract.tcl from build/layout/kobclk_stage.gds, fingers merged"
    puts $out ".subckt kobclk_stage $ports"
    puts $out [join $merged \n]
    puts $out [join $others \n]
    if {[llength $floating]} {
        puts $out [join $floating \n]
    }
    puts $out ".ends"
    close $out
}

if {[catch write_netlist problem]} {
    puts stderr "extract: $problem"
    file delete -force kobclk_stage.spice
    exit 1
}
quit -noprompt
