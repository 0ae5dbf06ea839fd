source [file join [file dirname [info script]] geometry.tcl]

namespace eval nb_ota {
    namespace import ::geometry::*
    namespace upvar ::geometry origin origin
    variable devices [dict create]
    variable pins [dict create]

    variable slot_pitch 5.5
    variable segment_pitch 0.83
    variable segment_length 44
    variable segments_per_resistor 3
    variable tail_count 10
    variable tail_first 3.16

    # Generated devices with the side of their one gate pad, the half height
    # of their diffusion and the x of their source and drain contact columns.
    variable kinds {
        mirror8 {model pfet_lvt w 8 l 0.6 pad bottom half 4 column 0.445}
        mirror6 {model pfet_lvt w 6 l 0.6 pad bottom half 3 column 0.445}
        cascode {model pfet_lvt w 4 l 1 pad top half 2 column 0.645}
        bias_diode {model pfet_lvt w 0.42 l 2.5 pad top half 0.21 column 1.395}
        sink_cascode {model nfet_lvt w 1 l 0.5 pad top half 0.5 column 0.395}
        sink_mirror8 {model nfet w 0.8 l 4 pad bottom half 0.4 column 2.145}
        sink_mirror6 {model nfet w 0.6 l 3 pad bottom half 0.3 column 1.645}
        tail {model nfet w 2 l 4 pad top half 1 column 2.145}
    }

    # PMOS slots from the left: name, gate, cascode drain and, where it is a
    # port, the mirror drain. NMOS slots: PMOS slot under which they sit,
    # name, gate and cascode drain.
    variable cells {
        nb_ota {
            mirror mirror8
            sink sink_mirror8
            pmos {
                {op2_source DP OP2} {op1_source DP OP1} {feed_p DP sink_p} {load_p DP DP DUMMY_P}
                {load_n DN DN DUMMY_N} {feed_n DN sink_n} {on1_source DN ON1} {on2_source DN ON2}
            }
            nmos {
                {0 op2_sink sink_n OP2} {1 op1_sink sink_n OP1} {3 sink_n sink_n sink_n}
                {4 sink_p sink_p sink_p} {6 on1_sink sink_p ON1} {7 on2_sink sink_p ON2}
            }
        }
        nb_ota_single {
            mirror mirror6
            sink sink_mirror6
            pmos {
                {op1_source DP OP1} {feed_p DP sink_p} {load_p DP DP}
                {load_n DN DN} {feed_n DN sink_n}
            }
            nmos {
                {0 op1_sink sink_n OP1} {2 sink_n sink_n sink_n} {3 sink_p sink_p sink_p}
            }
        }
    }
}

proc nb_ota::stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc nb_ota::track {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc nb_ota::column {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc nb_ota::wire {y x1 x2} {
    rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}

proc nb_ota::bus {y x1 x2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# A tap strip: diffusion with contacts up to metal1. Horizontal strips run
# from x1 to x2 on centre y; vertical ones from y1 to y2 on centre x.
proc nb_ota::tap_row {type x1 x2 y {inset 0.5}} {
    rect ${type}d $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${type}c [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + $inset - 0.08}] [expr {$y - 0.085}] [expr {$x2 - $inset + 0.08}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

proc nb_ota::tap_column {type x y1 y2 {inset 0.5}} {
    rect ${type}d [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect ${type}c [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + $inset - 0.08}] [expr {$x + 0.085}] [expr {$y2 - $inset + 0.08}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}]
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# an n-well with an n+ tap ring on the centre lines given
proc nb_ota::well_ring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    tap_row ns [expr {$x1 - 0.205}] [expr {$x2 + 0.205}] $y1 0.7
    tap_row ns [expr {$x1 - 0.205}] [expr {$x2 + 0.205}] $y2 0.7
    tap_column ns $x1 [expr {$y1 - 0.205}] [expr {$y2 + 0.205}] 0.7
    tap_column ns $x2 [expr {$y1 - 0.205}] [expr {$y2 + 0.205}] 0.7
}

# kit devices, generated once per session

proc nb_ota::property {kind key} {
    variable kinds
    return [dict get $kinds $kind $key]
}

proc nb_ota::device {kind} {
    variable devices
    if {[dict exists $devices $kind]} {
        return [dict get $devices $kind]
    }
    set model [property $kind model]
    set generator [dict get {
        pfet_lvt sky130::sky130_fd_pr__pfet_01v8_lvt
        nfet sky130::sky130_fd_pr__nfet_01v8
        nfet_lvt sky130::sky130_fd_pr__nfet_01v8_lvt
    } $model]
    set top [expr {[property $kind pad] eq "top"}]
    set name [magic::gencell_makecell $generator w [property $kind w] l [property $kind l] \
        nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]
    dict set devices $kind $name
    return $name
}

proc nb_ota::resistor_array {count} {
    variable devices
    variable segment_length
    if {[dict exists $devices resistor$count]} {
        return [dict get $devices resistor$count]
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $segment_length m 1 nx $count guard 1]
    dict set devices resistor$count $name
    return $name
}

# The generator centres a device's gate in x, and puts the centre of its
# diffusion 0.18 um (pfet) or 0.155 um (nfet) away from the origin, on the
# side without a gate pad. Devices are placed here by the centre of their
# diffusion.
proc nb_ota::place {kind instance x y} {
    variable origin
    lassign $origin ox oy
    set shift [expr {[property $kind model] eq "pfet_lvt" ? 0.18 : 0.155}]
    if {[property $kind pad] eq "top"} {
        set y [expr {$y + $shift}]
    } else {
        set y [expr {$y - $shift}]
    }
    getcell [device $kind] child 0 0 parent [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]
    identify $instance
}

# gate pad of a placed device, as {y1 y2}
proc nb_ota::pad {kind y} {
    set half [property $kind half]
    if {[property $kind model] eq "pfet_lvt"} {
        set near 0.205
        set far 0.435
    } else {
        set near 0.16
        set far 0.39
    }
    if {[property $kind pad] eq "top"} {
        return [list [expr {$y + $half + $near}] [expr {$y + $half + $far}]]
    }
    return [list [expr {$y - $half - $far}] [expr {$y - $half - $near}]]
}

proc nb_ota::record_pin {cell net layer x1 y1 x2 y2} {
    variable pins
    dict lappend pins $cell [list $net $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]]
}

proc nb_ota::pin {cell net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    record_pin $cell $net $layer $x1 $y1 $x2 $y2
}

proc nb_ota::cell_exists {cell} {
    return [expr {[lsearch -exact [cellname list allcells] $cell] >= 0}]
}

# the whole transconductor

proc nb_ota::draw {cell} {
    variable origin
    variable pins
    variable cells
    variable slot_pitch
    variable segment_pitch
    variable segment_length
    variable segments_per_resistor
    variable tail_count
    variable tail_first
    if {[cell_exists $cell]} {return $cell}
    set plan [dict get $cells $cell]
    set mirror [dict get $plan mirror]
    set sink [dict get $plan sink]
    set pmos [dict get $plan pmos]
    set nmos [dict get $plan nmos]
    set slots [llength $pmos]
    set resistor [resistor_array [expr {$segments_per_resistor * $slots + 2}]]

    load $cell
    set origin {0 0}
    dict set pins $cell {}

    # resistor block, a dummy row at each end
    set rows [expr {$segments_per_resistor * $slots + 2}]
    set row_span [expr {($rows - 1) / 2.0 * $segment_pitch}]
    set head_inner [expr {$segment_length / 2.0 - 0.055}]
    set head_outer [expr {$segment_length / 2.0 + 2.05}]
    # The cascode bias tails set the width once the resistor is shorter than their row.
    set width [expr {max($segment_length + 5.82, ($tail_count - 1) * $slot_pitch + 2 * $tail_first)}]
    set centre_x [expr {$width / 2.0}]
    set centre_y [expr {$row_span + 1.005}]
    set ring_x [expr {$centre_x - $segment_length / 2.0 - 2.645}]
    set ring_bottom [expr {$centre_y - $row_span - 0.74}]
    set ring_top [expr {$centre_y + $row_span + 0.74}]
    getcell $resistor 90 child 0 0 parent [um $centre_x] [um $centre_y]
    identify XDEGENERATION

    # slot grid, centred on the resistor block
    set first_x [expr {$centre_x - 0.645 - ($slots - 1) / 2.0 * $slot_pitch}]
    for {set k 0} {$k < $slots} {incr k} {
        lappend slot_x [expr {$first_x + $k * $slot_pitch}]
    }
    set last [lindex $slot_x end]
    set half [property $mirror half]
    set sink_half [property $sink half]
    set sink_column [property $sink column]
    set diode_x [expr {$first_x - 1.6}]
    set ring_left [expr {$diode_x - 2.145}]
    set ring_right [expr {$last + 2.485}]

    # rows from the bottom
    set well_bottom [expr {2 * $centre_y + 0.5}]
    set ring_low [expr {$well_bottom + 0.5}]
    set y_mirror [expr {$ring_low + $half + 0.92}]
    set y_cascode [expr {$y_mirror + $half + 2.6}]
    set ring_high [expr {$y_cascode + 2.92}]
    set well_top [expr {$ring_high + 0.5}]
    set channel [list sink_p [expr {$well_top + 0.5}] sink_n [expr {$well_top + 1.1}]]
    set y_sink_cascode [expr {[dict get $channel sink_n] + 0.82}]
    set y_sink_mirror [expr {$y_sink_cascode + 1.4 + $sink_half}]
    set y_rail [expr {$y_sink_mirror + $sink_half + 0.505}]
    set y_tail [expr {$y_rail + 1.505}]
    set top [expr {$y_tail + 3.2}]

    # resistor rows and their series joints
    set left_heads [list [expr {$centre_x - $head_outer}] [expr {$centre_x - $head_inner}]]
    set right_heads [list [expr {$centre_x + $head_inner}] [expr {$centre_x + $head_outer}]]
    set strap_offset [expr {$head_outer - 0.44}]
    set exit_offset [expr {$head_inner + 0.565}]
    set strap_x [dict create left [expr {$centre_x - $strap_offset}] right [expr {$centre_x + $strap_offset}]]
    set exit_x [dict create left [expr {$centre_x - $exit_offset}] right [expr {$centre_x + $exit_offset}]]
    set supply_rows [dict create left {} right {}]
    set row_y {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_y [expr {$centre_y - $row_span + $row * $segment_pitch}]
    }
    foreach row [list 0 [expr {$rows - 1}]] {
        set y [lindex $row_y $row]
        rect metal1 [expr {$ring_x - 0.145}] [expr {$y - 0.125}] [lindex $left_heads 1] [expr {$y + 0.125}]
        rect metal1 [lindex $right_heads 0] [expr {$y - 0.125}] [expr {$width - $ring_x + 0.145}] [expr {$y + 0.125}]
    }
    set sources {}
    for {set k 0} {$k < $slots} {incr k} {
        set gate [lindex $pmos $k 1]
        set exit [expr {$gate eq "DP" ? "left" : "right"}]
        set entry [expr {$gate eq "DP" ? "right" : "left"}]
        set first [expr {1 + $segments_per_resistor * $k}]
        dict lappend supply_rows $entry $first
        set side $exit
        for {set segment 1} {$segment < $segments_per_resistor} {incr segment} {
            set lower [lindex $row_y [expr {$first + $segment - 1}]]
            set upper [lindex $row_y [expr {$first + $segment}]]
            set heads [expr {$side eq "left" ? $left_heads : $right_heads}]
            rect metal1 [lindex $heads 0] [expr {$lower - 0.125}] [lindex $heads 1] [expr {$upper + 0.125}]
            set side [expr {$side eq "left" ? "right" : "left"}]
        }
        set y [lindex $row_y [expr {$first + $segments_per_resistor - 1}]]
        dict set sources $k [list $side $y]
    }

    # ring to VSS
    foreach x [list $ring_x [expr {$width - $ring_x}]] {
        rect mcon [expr {$x - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$x + 0.085}] [expr {$ring_top - 0.3}]
        rect metal1 [expr {$x - 0.145}] [expr {$ring_bottom + 0.24}] [expr {$x + 0.145}] [expr {$ring_top - 0.24}]
        via1 $x $centre_y
        track $x [expr {$centre_y - 0.16}] [expr {$y_rail + 0.185}]
        via2 $x $y_rail
    }

    # supply straps over the heads
    foreach side {left right} {
        set x [dict get $strap_x $side]
        set lowest {}
        foreach row [dict get $supply_rows $side] {
            set y [lindex $row_y $row]
            via1 $x $y
            if {$lowest eq "" || $y < $lowest} {set lowest $y}
        }
        track $x [expr {$lowest - 0.16}] [expr {$ring_low + 0.185}]
        via2 $x $ring_low
    }

    # pmos well
    well_ring $ring_left $ring_low $ring_right $ring_high
    for {set k 0} {$k < $slots - 1} {incr k} {
        stack [expr {[lindex $slot_x $k] + 2.9}] $ring_low
    }

    # pmos mirrors and cascodes
    set groups [dict create]
    for {set k 0} {$k < $slots} {incr k} {
        lassign [lindex $pmos $k] name gate drain middle
        set x [lindex $slot_x $k]
        place $mirror X[string toupper $name]_MIRROR $x $y_mirror
        place cascode X[string toupper $name]_CASCODE [expr {$x + 1.09}] $y_cascode
        dict lappend groups $gate $x
        # mirror drain to cascode source
        column [expr {$x + 0.445}] [expr {$y_mirror + $half}] [expr {$y_cascode - 2.0}]
        # source up from its resistor head
        lassign [dict get $sources $k] side y
        set exit [dict get $exit_x $side]
        stack $exit $y
        bus $y $exit [expr {$x - 0.445}] 0.4
        via2 [expr {$x - 0.445}] $y
        track [expr {$x - 0.445}] [expr {$y - 0.185}] [expr {$y_mirror - $half + 0.46}]
        via1 [expr {$x - 0.445}] [expr {$y_mirror - $half + 0.3}]
        set drain_x [expr {$x + 1.735}]
        if {$middle ne ""} {
            set pin_x [expr {$x + 0.445}]
            via1 $pin_x [expr {$y_mirror - $half + 0.3}]
            track $pin_x 0 [expr {$y_mirror - $half + 0.46}]
            pin $cell $middle metal2 [expr {$pin_x - 0.25}] 0 [expr {$pin_x + 0.25}] 1.0
        }
        if {$drain eq $gate} {
            via1 $drain_x [expr {$y_cascode - 1.7}]
            via1 $drain_x [expr {$y_mirror - $half - 0.32}]
            track $drain_x 0 [expr {$y_cascode - 1.54}]
            pin $cell $drain metal2 [expr {$drain_x - 0.25}] 0 [expr {$drain_x + 0.25}] 1.0
            dict set groups ${gate}_track $drain_x
        } else {
            via1 $drain_x [expr {$y_cascode + 1.7}]
        }
    }
    # mirror gates, joined at their lower pads
    lassign [pad $mirror $y_mirror] y1 y2
    foreach gate {DP DN} {
        set members [dict get $groups $gate]
        set left [expr {min([tcl::mathfunc::min {*}$members] - 0.28, [dict get $groups ${gate}_track] - 0.16)}]
        set right [expr {max([tcl::mathfunc::max {*}$members] + 0.28, [dict get $groups ${gate}_track] + 0.16)}]
        rect metal1 $left $y1 $right $y2
    }

    # cascode gates and the bias diode at the left end of the row
    set diode_y [expr {$y_cascode + 1.79}]
    place bias_diode XBIAS_DIODE $diode_x $diode_y
    lassign [pad cascode $y_cascode] y1 y2
    rect metal1 [expr {$diode_x - 1.23}] $y1 [expr {$last + 1.57}] $y2
    column [expr {$diode_x + 1.395}] [expr {$diode_y + 0.21}] [expr {$y1 + 0.1}]
    rect metal1 $ring_left [expr {$diode_y - 0.115}] [expr {$diode_x - 1.28}] [expr {$diode_y + 0.115}]
    via1 $diode_x [expr {($y1 + $y2) / 2.0}]
    track $diode_x [expr {($y1 + $y2) / 2.0 - 0.16}] [expr {$y_tail + 2.185}]
    via2 $diode_x [expr {$y_tail + 2.0}]

    # nmos cascodes and mirrors, gates joined between the two rows
    set nmos_groups [dict create]
    foreach entry $nmos {
        lassign $entry slot name gate drain
        set x [lindex $slot_x $slot]
        place sink_cascode X[string toupper $name]_CASCODE [expr {$x + 1.34}] $y_sink_cascode
        place $sink X[string toupper $name]_MIRROR [expr {$x + 0.945 - $sink_column}] $y_sink_mirror
        dict lappend nmos_groups $gate $x
        # cascode source to mirror drain
        via1 [expr {$x + 0.945}] [expr {$y_sink_cascode + 0.3}]
        via1 [expr {$x + 0.945}] $y_sink_mirror
        track [expr {$x + 0.945}] [expr {$y_sink_cascode + 0.14}] [expr {$y_sink_mirror + 0.16}]
        # mirror source to the rail
        column [expr {$x + 0.945 - 2 * $sink_column}] [expr {$y_sink_mirror + $sink_half}] $y_rail
        set drain_x [expr {$x + 1.735}]
        if {$drain eq $gate} {
            column $drain_x [expr {$y_sink_cascode + 0.5}] [expr {$y_sink_cascode + 0.9}]
            dict set nmos_groups ${gate}_diode $x
        } else {
            via1 $drain_x $y_sink_cascode
        }
    }
    foreach gate {sink_p sink_n} {
        set members [dict get $nmos_groups $gate]
        set diode [dict get $nmos_groups ${gate}_diode]
        set right [expr {max([tcl::mathfunc::max {*}$members] + 1.57, $diode + 1.85)}]
        rect metal1 [expr {[tcl::mathfunc::min {*}$members] - 1.0}] [expr {$y_sink_cascode + 0.66}] \
            $right [expr {$y_sink_mirror - $sink_half - 0.16}]
    }

    # feeds across the channel to their nmos diodes, outputs straight up
    for {set k 0} {$k < $slots} {incr k} {
        lassign [lindex $pmos $k] name gate drain
        set x [expr {[lindex $slot_x $k] + 1.735}]
        if {$drain eq $gate} {continue}
        if {[dict exists $channel $drain]} {
            set y [dict get $channel $drain]
            set target [expr {[dict get $nmos_groups ${drain}_diode] + 1.735}]
            track $x [expr {$y_cascode + 1.54}] [expr {$y + 0.16}]
            via1 $x $y
            wire $y $x $target
            via1 $target $y
            track $target [expr {$y - 0.16}] [expr {$y_sink_cascode - 0.04}]
            via1 $target [expr {$y_sink_cascode - 0.2}]
        } else {
            track $x [expr {$y_cascode + 1.54}] $top
            pin $cell $drain metal2 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] $top
        }
    }

    # nmos tap and ground rail, tied to the ground bus
    tap_row ps 0.12 [expr {$width - 0.12}] $y_rail
    for {set k 0} {$k < $slots - 1} {incr k} {
        stack [expr {[lindex $slot_x $k] + 3.5}] $y_rail
    }

    # cascode bias tails
    set tail_drains {}
    for {set j 0} {$j < $tail_count} {incr j} {
        set x [expr {$tail_first + $j * $slot_pitch}]
        place tail XBIAS_TAIL[expr {$j + 1}] $x $y_tail
        column [expr {$x - 2.145}] $y_rail [expr {$y_tail - 1.0}]
        via1 [expr {$x + 2.145}] [expr {$y_tail + 0.7}]
        track [expr {$x + 2.145}] [expr {$y_tail + 0.54}] [expr {$y_tail + 2.185}]
        via2 [expr {$x + 2.145}] [expr {$y_tail + 2.0}]
        lappend tail_drains [expr {$x + 2.145}]
    }
    set first_tail $tail_first
    set last_tail [expr {$tail_first + ($tail_count - 1) * $slot_pitch}]
    lassign [pad tail $y_tail] y1 y2
    rect metal1 [expr {$first_tail - 1.98}] $y1 [expr {$last_tail + 1.98}] $y2
    foreach j {4 5} {
        set x [expr {$tail_first + $j * $slot_pitch}]
        via1 $x [expr {($y1 + $y2) / 2.0}]
        track $x [expr {($y1 + $y2) / 2.0 - 0.16}] [expr {$y_tail + 3.085}]
        via2 $x [expr {$y_tail + 2.9}]
    }
    bus [expr {$y_tail + 2.0}] [expr {min($diode_x, [lindex $tail_drains 0]) - 0.3}] \
        [expr {[lindex $tail_drains end] + 0.3}] 0.5

    # buses and their pins
    pin $cell VDD metal3 0 [expr {$ring_low - 0.3}] $width [expr {$ring_low + 0.3}]
    pin $cell VSS metal3 0 [expr {$y_rail - 0.3}] $width [expr {$y_rail + 0.3}]
    pin $cell VBN metal3 0 [expr {$y_tail + 2.6}] $width [expr {$y_tail + 3.2}]

    select clear
    return $cell
}

# public procedures for the core script

proc nb_ota {} {return [nb_ota::draw nb_ota]}
proc nb_ota_single {} {return [nb_ota::draw nb_ota_single]}

# Pins of a drawn cell as {net layer x1 y1 x2 y2} in um from its lower-left corner.
proc nb_ota_pins {cell} {
    set pins $nb_ota::pins
    if {![dict exists $pins $cell]} {
        error "nb_ota_pins: $cell has not been drawn in this session"
    }
    return [dict get $pins $cell]
}
