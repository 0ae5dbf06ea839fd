source [file join [file dirname [info script]] geometry.tcl]

namespace eval nb_units {
    namespace import ::geometry::*
    namespace upvar ::geometry origin origin
    variable devices [dict create]
    variable pins [dict create]

    # pair unit, right-hand orientation
    # The cell origin is the substrate tap strip under the spine, level with row 0.
    # A left-hand unit is the same cell mirrored about x = 0 and shares that strip.
    # The two dummy rows share one gate contact, so row 3 sits closer and carries none on top.
    variable row_pitch 1.2
    variable row_y {0 1.2 2.4 3.37}
    variable unit_pitch 4.26
    variable unit_bottom -0.445
    variable drain_x 0.62
    variable long_centre 10.765
    variable source_x 20.91
    variable switch_drain_x 21.47
    variable switch_centre 21.865
    variable switch_source_x 22.26
    variable tail_centre 30.645
    variable tail_source_x 32.79
    variable tail_y 1.8
    variable tap_x 33.45
    variable gate_label_x 10.6

    # fast unit, right-hand orientation
    variable fast_row_pitch 2.8
    variable fast_unit_pitch 5.6
    variable fast_unit_bottom -1.4
    variable fast_long_centre 5.145
    variable fast_source_x 10.29
    variable fast_switch_drain_x 10.85
    variable fast_switch_centre 11.245
    variable fast_switch_source_x 11.64
    variable fast_enable_x 12.3
    variable fast_tail_centre 15.145
    variable fast_tail_source_x 17.29
    variable fast_tap_x 17.95
    variable fast_spine_tap_x -2.6
    variable fast_gate_label_x 3.0
}

proc nb_units::label_rect {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}



# gate contact up to metal2
proc nb_units::gate_tap {x y {with_via 1}} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$with_via} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

proc nb_units::track {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# substrate tap column
proc nb_units::tap_column {x y1 y2} {
    rect psd [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.145}] [expr {$y1 + 0.17}] [expr {$x + 0.145}] [expr {$y2 - 0.17}]
}

# A tap strip with local interconnect only, so metal1 can cross it. Abutting
# strips join, and the level above ties them to VSS.
proc nb_units::tap_strip {x y1 y2} {
    rect psd [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# A horizontal tap between two tap columns centred on x1 and x2. Only its metal1
# reaches the columns, which keeps the contact strips apart.
proc nb_units::tap_row {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect psc [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.42}] [expr {$y - 0.085}] [expr {$x2 - 0.42}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# kit devices, generated once per session

proc nb_units::device {kind} {
    variable devices
    if {[dict exists $devices $kind]} {
        return [dict get $devices $kind]
    }
    set lvt sky130::sky130_fd_pr__nfet_01v8_lvt
    set standard sky130::sky130_fd_pr__nfet_01v8
    set common {nf 1 guard 0 m 1}
    switch $kind {
        pair {set name [magic::gencell_makecell $lvt w 0.42 l 20 {*}$common topc 1 botc 0 viagate 0 polycov 70]}
        pair_bottom {set name [magic::gencell_makecell $lvt w 0.42 l 20 {*}$common topc 0 botc 1 viagate 0 polycov 70]}
        fast_pair {set name [magic::gencell_makecell $lvt w 0.42 l 10 {*}$common topc 1 botc 0 viagate 0]}
        switch_top {set name [magic::gencell_makecell $standard w 0.42 l 0.5 {*}$common topc 1 botc 0 viagate 100]}
        switch_bottom {set name [magic::gencell_makecell $standard w 0.42 l 0.5 {*}$common topc 0 botc 1 viagate 100]}
        tail {set name [magic::gencell_makecell $standard w 2 l 4 {*}$common topc 1 botc 0 viagate 100]}
    }
    dict set devices $kind $name
    return $name
}

# Generated devices have their origin at the centre of the gate in x and 0.155 um
# above (top contact) or below (bottom contact) the centre of the diffusion in y.
proc nb_units::place {kind instance x y {orientation ""}} {
    place_cell [device $kind] $instance $x $y $orientation
}

proc nb_units::place_cell {cell instance x y {orientation ""}} {
    variable origin
    lassign $origin ox oy
    set parent [list [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent {*}$parent
    } else {
        getcell $cell $orientation child 0 0 parent {*}$parent
    }
    identify $instance
}

proc nb_units::start_cell {cell} {
    variable origin
    load $cell
    set origin {0 0}
}

# Runs a script in the caller with coordinates taken from the cell's lower-left corner.
proc nb_units::absolute {script} {
    variable origin
    set saved $origin
    set origin {0 0}
    uplevel 1 $script
    set origin $saved
}

proc nb_units::cell_exists {cell} {
    return [expr {[lsearch -exact [cellname list allcells] $cell] >= 0}]
}

# pair unit devices and the wiring common to active and dummy units

proc nb_units::unit_devices {} {
    variable row_pitch
    variable row_y
    variable long_centre
    variable switch_centre
    variable tail_centre
    variable tail_y
    foreach name {pair_p pair_n dummy_p} y [lrange $row_y 0 2] {
        place pair X[string toupper $name] $long_centre [expr {$y + 0.155}]
    }
    place pair_bottom XDUMMY_N $long_centre [expr {[lindex $row_y 3] - 0.155}]
    place switch_bottom XSWITCH_SIGNAL $switch_centre [expr {$row_pitch - 0.155}]
    place switch_top XSWITCH_DUMMY $switch_centre [expr {2 * $row_pitch + 0.155}]
    place tail XTAIL $tail_centre [expr {$tail_y + 0.155}]
}

proc nb_units::unit_common {} {
    variable row_pitch
    variable unit_pitch
    variable unit_bottom
    variable source_x
    variable switch_drain_x
    variable switch_source_x
    variable tail_centre
    variable tail_source_x
    variable tail_y
    variable tap_x
    set top [expr {$unit_bottom + $unit_pitch}]
    # The switches keep their own diffusion, clear of the pair's LVT implant.
    foreach row {1 2} {
        set y [expr {$row * $row_pitch}]
        rect metal1 $source_x [expr {$y - 0.13}] $switch_drain_x [expr {$y + 0.13}]
    }
    # switch sources to the tail drain
    rect metal1 [expr {$switch_source_x - 0.115}] [expr {$row_pitch - 0.21}] \
        [expr {$switch_source_x + 0.115}] [expr {2 * $row_pitch + 0.21}]
    rect metal1 $switch_source_x [expr {$tail_y - 0.13}] [expr {$tail_centre - 2.145}] [expr {$tail_y + 0.13}]
    # Drains sit within 15 um of the spine strip, tails of the outer column (LU.2).
    tap_strip 0 $unit_bottom $top
    # tail source to the tap
    tap_column $tap_x $unit_bottom $top
    rect metal1 [expr {$tail_source_x - 0.115}] [expr {$tail_y - 0.13}] [expr {$tap_x + 0.145}] [expr {$tail_y + 0.13}]
    track $tap_x $unit_bottom $top
    rect via1 [expr {$tap_x - 0.13}] [expr {$tail_y - 0.13}] [expr {$tap_x + 0.13}] [expr {$tail_y + 0.13}]
    track $tail_centre $unit_bottom $top
}

proc nb_units::unit {} {
    variable row_pitch
    variable row_y
    variable drain_x
    variable source_x
    variable switch_centre
    variable tail_centre
    variable tail_y
    variable tap_x
    variable gate_label_x
    if {[cell_exists nb_unit]} {return nb_unit}
    start_cell nb_unit
    unit_devices
    unit_common
    # pair and dummy sources to their switch
    foreach {lower upper} {0 1 2 3} {
        set y1 [lindex $row_y $lower]
        set y2 [lindex $row_y $upper]
        via1 $source_x $y1
        via1 $source_x $y2
        track $source_x [expr {$y1 - 0.16}] [expr {$y2 + 0.16}]
    }
    # tail gate
    via1 $tail_centre [expr {$tail_y + 1.275}]
    for {set row 0} {$row < 3} {incr row} {
        gate_tap $gate_label_x [expr {[lindex $row_y $row] + 0.485}] 0
    }
    # ports
    foreach {name row} {DP 0 DN 1 DUMMY_P 2 DUMMY_N 3} {
        set y [lindex $row_y $row]
        label_rect $name metal1 [expr {$drain_x - 0.115}] [expr {$y - 0.21}] [expr {$drain_x + 0.115}] [expr {$y + 0.21}]
    }
    foreach {name row} {INP 0 INN 1 VCM 2} {
        set y [expr {[lindex $row_y $row] + 0.485}]
        label_rect $name metal1 [expr {$gate_label_x - 0.16}] [expr {$y - 0.13}] \
            [expr {$gate_label_x + 0.16}] [expr {$y + 0.13}]
    }
    set x $switch_centre
    label_rect EN metal1 [expr {$x - 0.23}] [expr {$row_pitch - 0.6}] [expr {$x + 0.23}] [expr {$row_pitch - 0.37}]
    label_rect ENB metal1 [expr {$x - 0.23}] [expr {2 * $row_pitch + 0.37}] [expr {$x + 0.23}] [expr {2 * $row_pitch + 0.6}]
    label_rect VBN metal2 [expr {$tail_centre - 0.13}] 0 [expr {$tail_centre + 0.13}] 0.5
    label_rect VSS metal2 [expr {$tap_x - 0.13}] 0 [expr {$tap_x + 0.13}] 0.5
    return nb_unit
}

# A row-end dummy: the unit's devices with every terminal on VSS.
proc nb_units::unit_dummy {} {
    variable row_y
    variable drain_x
    variable source_x
    variable switch_source_x
    variable tail_centre
    variable tail_source_x
    variable tail_y
    variable tap_x
    if {[cell_exists nb_unit_dummy]} {return nb_unit_dummy}
    start_cell nb_unit_dummy
    unit_devices
    unit_common
    foreach y $row_y {
        # drains of both sides to the spine tap
        rect locali [expr {-$drain_x}] [expr {$y - 0.085}] $drain_x [expr {$y + 0.085}]
    }
    foreach y [lrange $row_y 0 2] {
        # gates to the source plate
        gate_tap [expr {$source_x - 3.4}] [expr {$y + 0.485}] 0
        rect metal1 [expr {$source_x - 3.4}] [expr {$y + 0.37}] [expr {$source_x - 0.89}] [expr {$y + 0.6}]
    }
    # sources, switches and gates in one plate
    rect metal1 [expr {$source_x - 0.89}] -0.25 [expr {$switch_source_x + 0.115}] [expr {[lindex $row_y 3] + 0.25}]
    # tail drain and gate to its source
    rect metal1 [expr {$tail_centre - 2.26}] [expr {$tail_y - 0.13}] [expr {$tail_source_x + 0.115}] [expr {$tail_y + 0.13}]
    rect metal1 [expr {$tail_centre - 1.98}] [expr {$tail_y + 1.16}] [expr {$tail_source_x + 0.115}] [expr {$tail_y + 1.39}]
    rect metal1 [expr {$tail_source_x - 0.115}] [expr {$tail_y + 0.9}] [expr {$tail_source_x + 0.115}] [expr {$tail_y + 1.39}]
    label_rect VSS metal2 [expr {$tap_x - 0.13}] 0 [expr {$tap_x + 0.13}] 0.5
    return nb_unit_dummy
}

# fast unit

proc nb_units::unit_fast {} {
    variable fast_row_pitch
    variable fast_unit_pitch
    variable fast_unit_bottom
    variable fast_long_centre
    variable fast_source_x
    variable fast_switch_drain_x
    variable fast_switch_centre
    variable fast_switch_source_x
    variable fast_enable_x
    variable fast_tail_centre
    variable fast_tail_source_x
    variable fast_tap_x
    variable fast_spine_tap_x
    variable fast_gate_label_x
    if {[cell_exists nb_unit_fast]} {return nb_unit_fast}
    start_cell nb_unit_fast
    set top [expr {$fast_unit_bottom + $fast_unit_pitch}]
    foreach {row pair switch tail} {0 XPAIR_P XSWITCH_A XTAIL_A 1 XPAIR_N XSWITCH_B XTAIL_B} {
        set y [expr {$row * $fast_row_pitch}]
        place fast_pair $pair $fast_long_centre [expr {$y + 0.155}]
        place switch_top $switch $fast_switch_centre [expr {$y + 0.155}]
        place tail $tail $fast_tail_centre [expr {$y + 0.155}]
        rect metal1 $fast_source_x [expr {$y - 0.13}] $fast_switch_drain_x [expr {$y + 0.13}]
        # switch gate to the enable track
        rect metal1 [expr {$fast_switch_centre - 0.23}] [expr {$y + 0.355}] [expr {$fast_enable_x + 0.16}] [expr {$y + 0.615}]
        via1 $fast_enable_x [expr {$y + 0.485}]
        # switch source to its tail
        rect metal1 $fast_switch_source_x [expr {$y - 0.13}] [expr {$fast_tail_centre - 2.145}] [expr {$y + 0.13}]
        # tail gate and tail source
        via1 $fast_tail_centre [expr {$y + 1.275}]
        rect metal1 [expr {$fast_tail_source_x - 0.115}] [expr {$y - 0.13}] [expr {$fast_tap_x + 0.145}] [expr {$y + 0.13}]
        rect via1 [expr {$fast_tap_x - 0.13}] [expr {$y - 0.13}] [expr {$fast_tap_x + 0.13}] [expr {$y + 0.13}]
        gate_tap $fast_gate_label_x [expr {$y + 0.485}] 0
        via1 $fast_source_x $y
    }
    track $fast_source_x -0.16 [expr {$fast_row_pitch + 0.16}]
    track $fast_enable_x $fast_unit_bottom $top
    track $fast_tail_centre $fast_unit_bottom $top
    tap_column $fast_tap_x $fast_unit_bottom $top
    track $fast_tap_x $fast_unit_bottom $top
    tap_strip $fast_spine_tap_x $fast_unit_bottom $top
    foreach {name row} {DP 0 DN 1} {
        set y [expr {$row * $fast_row_pitch}]
        label_rect $name metal1 -0.115 [expr {$y - 0.21}] 0.115 [expr {$y + 0.21}]
    }
    foreach {name row} {INP 0 INN 1} {
        set y [expr {$row * $fast_row_pitch + 0.485}]
        label_rect $name metal1 [expr {$fast_gate_label_x - 0.16}] [expr {$y - 0.13}] \
            [expr {$fast_gate_label_x + 0.16}] [expr {$y + 0.13}]
    }
    label_rect EN metal2 [expr {$fast_enable_x - 0.13}] 1.0 [expr {$fast_enable_x + 0.13}] 1.5
    label_rect VBN metal2 [expr {$fast_tail_centre - 0.13}] 1.7 [expr {$fast_tail_centre + 0.13}] 2.2
    label_rect VSS metal2 [expr {$fast_tap_x - 0.13}] 1.0 [expr {$fast_tap_x + 0.13}] 1.5
    return nb_unit_fast
}

# array helpers

# Each bus is a met3 strip across the whole array; every vertical track of its net
# ends on it with a via2. Returns the y of each bus centre.
proc nb_units::buses {nets width} {
    set centres [dict create]
    set index 0
    foreach net $nets {
        set y [expr {0.25 + $index}]
        rect metal3 0 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
        dict set centres $net $y
        incr index
    }
    return $centres
}

proc nb_units::record_pin {cell net layer x1 y1 x2 y2} {
    variable pins
    dict lappend pins $cell [list $net $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]]
}

proc nb_units::bus_pins {cell nets centres width} {
    foreach net $nets {
        set y [dict get $centres $net]
        absolute {label_rect $net metal3 0 [expr {$y - 0.25}] $width [expr {$y + 0.25}]}
        record_pin $cell $net metal3 0 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
}

# A top-edge pin: the track widened to 0.5 um over its last micron.
proc nb_units::top_pin {cell net x top} {
    variable origin
    set x1 [expr {$x + [lindex $origin 0] - 0.25}]
    set x2 [expr {$x1 + 0.5}]
    absolute {label_rect $net metal2 $x1 [expr {$top - 1.0}] $x2 $top}
    record_pin $cell $net metal2 $x1 [expr {$top - 1.0}] $x2 $top
}

# tuned array: Gm2 and Gm3 with the eight tail reference diodes

namespace eval nb_units {
    # spine tracks, x from the tap strip
    # Gm2 takes the right half and Gm3 the left, and a quiet dummy net stands beside each DP and DN track.
    # A few fF between the mirror nodes of the two integrators leak the band-pass into the low-pass output,
    # and between DP and DN of one OTA they count twice, since the two swing in opposite directions.
    variable tuned_spine {
        GM2_DUMMY_P 0.62 GM3_DUMMY_P -0.62 GM2_DP 2.12 GM3_DP -2.12
        GM2_DUMMY_N 3.42 GM3_DUMMY_N -3.42 GM2_DN 4.62 GM3_DN -4.62
    }
    variable tuned_gates {VCM 13.6 V1 15.1 V2 16.6}
    variable tuned_enables {VDD 22.6 EN0 23.2 EN1 23.8 EN2 24.4 EN3 25.0 ENB0 25.6 ENB1 26.2 ENB2 26.8 ENB3 27.4 VSS 28.0}
    variable tuned_buses {VSS IB VDD EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VCM V1 V2}
    variable tuned_half_width 33.655
    variable middle_height 3.6
    variable reference_x {10.6 15.6 20.6 25.6}
}

# Unit rows from the bottom, each a left and a right unit of one transconductor.
# The halves mirror about the reference row so both centroids sit at the centre.
proc nb_units::tuned_rows {} {
    return {GM2 GM3 GM2 GM3 GM2 GM3 GM2 GM3 GM2 GM3 GM3 GM2 GM3 GM2 GM3 GM2 GM3 GM2 GM3 GM2}
}

# Groups by distance from the centre; each level holds two rows, four units, listed
# as two point-symmetric pairs: (left, row) with (right, 19 - row), then (right, row)
# with (left, 19 - row).
proc nb_units::tuned_groups {} {
    set rows [tuned_rows]
    set groups [dict create]
    foreach ota {GM2 GM3} {
        set levels {}
        for {set row 9} {$row >= 0} {incr row -1} {
            if {[lindex $rows $row] eq $ota} {lappend levels $row}
        }
        # the single bit-0 unit pairs with the fifth fixed unit nearest the centre
        foreach lower $levels level {
            {BIT0 FIXED BIT1 BIT1}
            {BIT2 BIT2 BIT2 BIT2}
            {BIT3 BIT3 BIT3 BIT3}
            {BIT3 BIT3 BIT3 BIT3}
            {FIXED FIXED FIXED FIXED}
        } {
            set upper [expr {19 - $lower}]
            lassign $level left_lower right_upper right_lower left_upper
            dict set groups [list left $lower] $left_lower
            dict set groups [list right $upper] $right_upper
            dict set groups [list right $lower] $right_lower
            dict set groups [list left $upper] $left_upper
        }
    }
    return $groups
}

proc nb_units::enable_nets {group} {
    switch $group {
        FIXED {return {VDD VSS}}
        BIT0 {return {EN0 ENB0}}
        BIT1 {return {EN1 ENB1}}
        BIT2 {return {EN2 ENB2}}
        BIT3 {return {EN3 ENB3}}
    }
}

proc nb_units::tuned_array {} {
    variable origin
    variable pins
    variable row_y
    variable unit_pitch
    variable unit_bottom
    variable drain_x
    variable tail_centre
    variable tap_x
    variable tuned_spine
    variable tuned_gates
    variable tuned_enables
    variable tuned_buses
    variable tuned_half_width
    variable middle_height
    variable reference_x
    if {[cell_exists nb_tuned_array]} {return nb_tuned_array}
    set unit [unit]
    set dummy [unit_dummy]
    start_cell nb_tuned_array
    dict set pins nb_tuned_array {}
    set width [expr {2 * $tuned_half_width}]
    set centres [buses $tuned_buses $width]
    set origin [list $tuned_half_width 0]
    set bus_top [expr {[llength $tuned_buses] + 0.0}]

    # frame bottoms of the unit rows
    set frame [list $bus_top]
    set y [expr {$bus_top + $unit_pitch}]
    for {set row 0} {$row < 20} {incr row} {
        lappend frame $y
        set y [expr {$y + $unit_pitch}]
        if {$row == 9} {
            set middle $y
            set y [expr {$y + $middle_height}]
        }
    }
    lappend frame $y
    set top [expr {$y + $unit_pitch}]

    # units, dummies at both column ends
    set rows [tuned_rows]
    set groups [tuned_groups]
    foreach index {0 21} name {BOTTOM TOP} {
        set y0 [expr {[lindex $frame $index] - $unit_bottom}]
        place_cell $dummy XDUMMY_${name}_RIGHT 0 $y0
        place_cell $dummy XDUMMY_${name}_LEFT 0 $y0 h
    }
    set counters [dict create]
    for {set row 0} {$row < 20} {incr row} {
        set ota [lindex $rows $row]
        set y0 [expr {[lindex $frame [expr {$row + 1}]] - $unit_bottom}]
        foreach side {right left} sign {1 -1} {
            set group [dict get $groups [list $side $row]]
            dict incr counters "$ota $group"
            set instance X${ota}_${group}_[dict get $counters "$ota $group"]
            if {$sign > 0} {
                place_cell $unit $instance 0 $y0
            } else {
                place_cell $unit $instance 0 $y0 h
            }
            tuned_unit_wiring $ota $group $sign $y0
        }
    }

    # reference diodes in the middle row
    set reference_y [expr {$middle + 2.0}]
    set count 0
    foreach sign {1 -1} {
        foreach x $reference_x {
            incr count
            set centre [expr {$sign * $x}]
            if {$sign > 0} {
                place tail XTAIL$count $centre [expr {$reference_y + 0.155}]
            } else {
                place tail XTAIL$count $centre [expr {$reference_y + 0.155}] h
            }
            set drain [expr {$centre - $sign * 2.145}]
            set source [expr {$centre + $sign * 2.145}]
            rect metal1 [expr {$drain - 0.115}] [expr {$reference_y + 1.0}] [expr {$drain + 0.115}] [expr {$reference_y + 1.39}]
            rect metal1 [expr {$source - 0.115}] [expr {$middle + 0.65}] [expr {$source + 0.115}] [expr {$reference_y - 1.0}]
        }
        set inner [expr {$sign * ([lindex $reference_x 0] - 2.26)}]
        rect metal1 $inner [expr {$reference_y + 1.16}] [expr {$sign * $tail_centre}] [expr {$reference_y + 1.39}]
        via1 [expr {$sign * $tail_centre}] [expr {$reference_y + 1.275}]
        tap_column [expr {$sign * $tap_x}] $middle [expr {$middle + $middle_height}]
    }
    tap_row [expr {-$tap_x}] $tap_x [expr {$middle + 0.505}]
    # the spine tap strip reaches VSS metal through the tap row
    rect locali -0.085 $middle 0.085 [expr {$middle + $middle_height}]

    # column tracks through every row, down to their bus
    set column_top [expr {[lindex $frame end] + $unit_pitch}]
    foreach sign {1 -1} {
        foreach {net x} [concat $tuned_gates $tuned_enables] {
            column_track $net [expr {$sign * $x}] $centres $column_top
        }
        column_track IB [expr {$sign * $tail_centre}] $centres [lindex $frame 0]
        column_track VSS [expr {$sign * $tap_x}] $centres [lindex $frame 0]
        track [expr {$sign * $tail_centre}] $middle [expr {$middle + $middle_height}]
        track [expr {$sign * $tap_x}] $middle [expr {$middle + $middle_height}]
    }

    # spine: drains to their tracks, tracks up to the top edge
    set lowest [dict create]
    for {set row 0} {$row < 20} {incr row} {
        set ota [lindex $rows $row]
        set y0 [expr {[lindex $frame [expr {$row + 1}]] - $unit_bottom}]
        foreach kind {DP DN DUMMY_P DUMMY_N} offset $row_y {
            set net ${ota}_$kind
            set x [dict get $tuned_spine $net]
            set y [expr {$y0 + $offset}]
            rect metal1 [expr {min(-$drain_x, $x)}] [expr {$y - 0.07}] [expr {max($drain_x, $x)}] [expr {$y + 0.07}]
            via1 $x $y
            if {![dict exists $lowest $net]} {dict set lowest $net $y}
        }
    }
    foreach {net x} $tuned_spine {
        track $x [expr {[dict get $lowest $net] - 0.16}] $top 0.14
        top_pin nb_tuned_array $net $x $top
    }
    bus_pins nb_tuned_array $tuned_buses $centres $width
    return nb_tuned_array
}

proc nb_units::column_track {net x centres top} {
    set y [dict get $centres $net]
    track $x [expr {$y - 0.185}] $top
    via2 $x $y
}

proc nb_units::tuned_unit_wiring {ota group sign y0} {
    variable row_pitch
    variable row_y
    variable switch_centre
    variable tuned_gates
    variable tuned_enables
    # the third contact also serves the fourth row
    if {$ota eq "GM2"} {
        set gate_nets {VCM V1 VCM}
    } else {
        set gate_nets {V2 VCM VCM}
    }
    foreach net $gate_nets y [lrange $row_y 0 2] {
        set x [expr {$sign * [dict get $tuned_gates $net]}]
        gate_tap $x [expr {$y0 + $y + 0.485}]
    }
    lassign [enable_nets $group] enable disable
    set start [expr {$sign * ($switch_centre - 0.23)}]
    set y [expr {$y0 + $row_pitch - 0.485}]
    set x [expr {$sign * [dict get $tuned_enables $enable]}]
    rect metal1 $start [expr {$y - 0.13}] [expr {$x + $sign * 0.16}] [expr {$y + 0.13}]
    via1 $x $y
    set y [expr {$y0 + 2 * $row_pitch + 0.485}]
    set x [expr {$sign * [dict get $tuned_enables $disable]}]
    rect metal1 $start [expr {$y - 0.13}] [expr {$x + $sign * 0.16}] [expr {$y + 0.13}]
    via1 $x $y
}

# fast array: Gm0 and Gm1 as a checkerboard about one spine

namespace eval nb_units {
    variable fast_drain_x 2.6
    variable fast_spine {GM0_DP -0.6 GM0_DN 0.6 GM1_DP -1.8 GM1_DN 1.8}
    variable fast_gates {VCM 5.5 V0SENSE 7.0 IIN 8.5}
    variable fast_buses {VSS IB VDD VCM V0SENSE IIN}
}

proc nb_units::fast_array {} {
    variable origin
    variable pins
    variable fast_row_pitch
    variable fast_unit_pitch
    variable fast_unit_bottom
    variable fast_enable_x
    variable fast_tail_centre
    variable fast_tap_x
    variable fast_drain_x
    variable fast_spine
    variable fast_gates
    variable fast_buses
    if {[cell_exists nb_fast_array]} {return nb_fast_array}
    set unit [unit_fast]
    start_cell nb_fast_array
    dict set pins nb_fast_array {}
    set half_width [expr {$fast_drain_x + $fast_tap_x + 0.205}]
    set width [expr {2 * $half_width}]
    set centres [buses $fast_buses $width]
    set origin [list $half_width 0]
    set bus_top [expr {[llength $fast_buses] + 0.0}]
    set frame_bottom [expr {$bus_top + 0.6}]
    set top [expr {$frame_bottom + 10 * $fast_unit_pitch}]
    set lowest [dict create]
    for {set row 0} {$row < 10} {incr row} {
        set y0 [expr {$frame_bottom + $row * $fast_unit_pitch - $fast_unit_bottom}]
        foreach side {left right} sign {-1 1} {
            set ota [expr {($row + ($sign > 0)) % 2 ? "GM1" : "GM0"}]
            set instance X${ota}_[string toupper $side]_$row
            set x0 [expr {$sign * $fast_drain_x}]
            if {$sign > 0} {
                place_cell $unit $instance $x0 $y0
            } else {
                place_cell $unit $instance $x0 $y0 h
            }
            if {$ota eq "GM0"} {set gate_nets {VCM V0SENSE}} else {set gate_nets {IIN VCM}}
            foreach kind {DP DN} offset {0 1} gate [list {*}$gate_nets] {
                set y [expr {$y0 + $offset * $fast_row_pitch}]
                set x [expr {$x0 + $sign * [dict get $fast_gates $gate]}]
                gate_tap $x [expr {$y + 0.485}]
                set net ${ota}_$kind
                set spine [dict get $fast_spine $net]
                if {$sign < 0} {
                    rect metal1 $x0 [expr {$y - 0.07}] $spine [expr {$y + 0.07}]
                    via1 $spine $y
                } else {
                    # right-hand drains run one level higher so the two stubs never cross
                    set level [expr {$y + 0.73}]
                    rect metal1 [expr {$x0 - 0.115}] $y [expr {$x0 + 0.115}] [expr {$level + 0.07}]
                    rect metal1 $spine [expr {$level - 0.07}] $x0 [expr {$level + 0.07}]
                    via1 $spine $level
                    set y $level
                }
                if {![dict exists $lowest $net] || $y < [dict get $lowest $net]} {
                    dict set lowest $net $y
                }
            }
        }
    }
    foreach sign {1 -1} {
        set x0 [expr {$sign * $fast_drain_x}]
        foreach {net x} $fast_gates {
            column_track $net [expr {$x0 + $sign * $x}] $centres $top
        }
        column_track VDD [expr {$x0 + $sign * $fast_enable_x}] $centres $frame_bottom
        column_track IB [expr {$x0 + $sign * $fast_tail_centre}] $centres $frame_bottom
        column_track VSS [expr {$x0 + $sign * $fast_tap_x}] $centres $frame_bottom
    }
    # spine tap strip to VSS
    set y [expr {$frame_bottom + 0.285}]
    rect mcon -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
    via1 0 $y
    column_track VSS 0 $centres [expr {$y + 0.16}]
    # the top tail's poly stands 0.04 um above the last frame
    set bbox_top [expr {$top + 0.04}]
    foreach {net x} $fast_spine {
        track $x [expr {[dict get $lowest $net] - 0.16}] $bbox_top 0.14
        top_pin nb_fast_array $net $x $bbox_top
    }
    bus_pins nb_fast_array $fast_buses $centres $width
    return nb_fast_array
}

# public procedures for the core script

proc nb_units_unit {} {return [nb_units::unit]}
proc nb_units_unit_fast {} {return [nb_units::unit_fast]}
proc nb_units_tuned_array {} {return [nb_units::tuned_array]}
proc nb_units_fast_array {} {return [nb_units::fast_array]}

# Pins of an array as {net layer x1 y1 x2 y2} in um from the cell's lower-left corner.
proc nb_units_pins {cell} {
    set pins $nb_units::pins
    if {![dict exists $pins $cell]} {
        error "nb_units_pins: $cell has not been drawn in this session"
    }
    return [dict get $pins $cell]
}
