# Test layouts for rules/check.tcl, one GDS for each case in $env(RULES_CASES):
#   RULES_CASES=DIR magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/rules/draw.tcl

drc off
units microns
set folder $env(RULES_CASES)

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc case {name body} {
    load $name
    uplevel 1 $body
    gds write [file join $::folder $name.gds]
}

# LU.b: a 1 um pSD tie at x = 0..1 and 0.3 um wide N+ strips along the same row,
# so that the distance is the horizontal gap

proc tie {} {
    rect psd 0 0 1 1
}

proc n_plus {gap side} {
    if {$side eq "right"} {
        rect ndiff [expr {1 + $gap}] 0 [expr {1 + $gap + 0.3}] 1
    } else {
        rect ndiff [expr {-$gap - 0.3}] 0 [expr {-$gap}] 1
    }
}

foreach side {left right} {
    case lu_b_${side}_19 {
        tie
        n_plus 19 $side
    }
    case lu_b_${side}_21 {
        tie
        n_plus 21 $side
    }
}

# A strip reaching from 19 um to 21 um is flagged for its far part only
case lu_b_straddle {
    tie
    rect ndiff 20 0 22 1
}

# N+ in an n-well is a well tie and does not count
case lu_b_in_nwell {
    tie
    rect nwell 20 -3 30 4
    rect nsd 24 0 25 1
}

# Diagonal: 13 um by 13 um from the tie's corner is 18.4 um away, 15 by 15 is 21.2 um
case lu_b_diagonal_18 {
    tie
    rect ndiff 14 14 14.3 14.3
}
case lu_b_diagonal_21 {
    tie
    rect ndiff 16 16 16.3 16.3
}

# Two ties 40 um apart cover the strip between them
case lu_b_between {
    tie
    rect psd 41 0 42 1
    rect ndiff 19 0 23 1
}

# Wide metal: a wide vertical line at x = 0..width, y = 0..height, and a narrow
# neighbour over y = y1..y2 on the given side

proc neighbour {layer width narrow gap side y1 y2} {
    if {$side eq "right"} {
        rect $layer [expr {$width + $gap}] $y1 [expr {$width + $gap + $narrow}] $y2
    } else {
        rect $layer [expr {-$gap - $narrow}] $y1 [expr {-$gap}] $y2
    }
}

# Level: Magic layer, wider than, space, a gap under that space but legal otherwise
set levels {
    m1 {m1 0.3 0.22 0.2}
    m2 {m2 0.39 0.24 0.22}
    m3 {m3 0.39 0.24 0.22}
    m4 {m4 0.39 0.24 0.22}
    m5 {m5 0.39 0.24 0.22}
}
foreach {level rule} $levels {
    lassign $rule layer wider space tight

    # Wider than the limit, run 3 um
    case ${level}_e_clean {
        rect $layer 0 0 1 5
        neighbour $layer 1 0.2 $space left 1 4
        neighbour $layer 1 0.2 $space right 1 4
    }
    foreach side {left right} {
        case ${level}_e_${side} {
            rect $layer 0 0 1 5
            neighbour $layer 1 0.2 $tight $side 1 4
        }
    }

    # Run under 1 um
    case ${level}_e_short {
        rect $layer 0 0 1 5
        neighbour $layer 1 0.2 $tight right 2 2.8
    }

    # A line of exactly the limit is not wide; 0.02 um more is
    case ${level}_e_at_width {
        rect $layer 0 0 $wider 5
        neighbour $layer $wider 0.2 $tight right 1 4
    }
    set over [expr {$wider + 0.02}]
    case ${level}_e_over_width {
        rect $layer 0 0 $over 5
        neighbour $layer $over 0.2 $tight right 1 4
    }

    # 12 um wide: 0.6 um at a 12 um run, 0.4 um at 12 um and at 8 um
    case ${level}_f_clean {
        rect $layer 0 0 12 14
        neighbour $layer 12 0.2 0.6 right 1 13
    }
    case ${level}_f_tight {
        rect $layer 0 0 12 14
        neighbour $layer 12 0.2 0.4 left 1 13
    }
    case ${level}_f_short {
        rect $layer 0 0 12 14
        neighbour $layer 12 0.2 0.4 right 3 11
    }

    # 10 um wide, exactly the limit, is held to the 0.24 um or 0.22 um rule only
    case ${level}_f_at_width {
        rect $layer 0 0 10 14
        neighbour $layer 10 0.2 0.4 right 1 13
    }
}

# TopMetal2: 6 um wide, 70 um long, 2 um neighbours
case tm2_clean {
    rect m7 0 0 6 70
    neighbour m7 6 2 5 left 5 65
    neighbour m7 6 2 5 right 5 65
}
foreach side {left right} {
    case tm2_${side} {
        rect m7 0 0 6 70
        neighbour m7 6 2 4 $side 5 65
    }
}
case tm2_short {
    rect m7 0 0 6 70
    neighbour m7 6 2 4 right 15 55
}
case tm2_at_width {
    rect m7 0 0 5 70
    neighbour m7 5 2 4 right 5 65
}

quit -noprompt
