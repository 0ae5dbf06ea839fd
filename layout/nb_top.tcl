set ::assembling 1
set layout_folder [file dirname [info script]]
source [file join $layout_folder nb_core.tcl]
source [file join $layout_folder nb_bias.tcl]
source [file join $layout_folder nb_decode.tcl]

namespace eval nb_top {
    namespace import ::geometry::um ::geometry::rect
    variable pin_depth 2.0
    variable pin_width 1.0
    variable rail_width 2.0
    variable gap 1.5

    # The bias and the decode lie under the MIM array, whose VSS bottom plate shields them from the integrator
    # plates, beyond the core's own wires in the routing channel. Their lines rise on metal2 to the core's port
    # tracks, which run on to them, and the trim lines take free tracks there.
    # the blocks step right from the MIM array's left edge until no line of theirs meets a wire of the core
    variable steps 400
    variable step 0.25
    variable free_tracks {TEN0 132.6 TEN1 133.6 TEN2 134.6 TEN3 135.6}
    variable core_nets {VSS VDD ILP IHP IBP IBS IAP SLEEPB SLEEP ENB3 ENB2 ENB1 ENB0 EN3 EN2 EN1 EN0 IB VCM}
    variable left_pins {VCM ILP IHP IBP IBS IAP}
    variable bottom_pins {CODE0 CODE1 CODE2 CODE3 PD TRIM0 TRIM1 TRIM2 TRIM3}

    variable landings [dict create]
}

proc nb_top::bounds {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc nb_top::place {cell instance x y} {
    load nb_top
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
}

# a block's pins in the macro's coordinates
proc nb_top::moved {pins x y} {
    set found {}
    foreach pin $pins {
        lassign $pin net layer x1 y1 x2 y2
        lappend found [list $net $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $found
}

# the lines of the bias and the decode that meet a track of the macro
proc nb_top::lines {pins} {
    set found {}
    foreach pin $pins {
        lassign $pin net
        if {$net in $nb_top::core_nets || [dict exists $nb_top::free_tracks $net]} {
            lappend found $pin
        }
    }
    return $found
}

proc nb_top::track {net} {
    variable free_tracks
    if {[dict exists $free_tracks $net]} {
        return [dict get $free_tracks $net]
    }
    return [nb_core::track $net]
}

# metal2 from a pin's outer edge to its track, and a via onto the track
proc nb_top::land {pin {draw 1}} {
    variable landings
    lassign $pin net layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [track $net]
    set low [expr {$y > $y2 ? $y2 : $y - 0.25}]
    set high [expr {$y > $y2 ? $y + 0.25 : $y1}]
    if {$draw} {
        nb_core::vertical $net $x $low $high
        nb_core::via2 $x $y
    } else {
        nb_core::claim metal2 $net [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    }
    dict lappend landings $net $x
}

proc nb_top::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

proc nb_top::draw {} {
    variable gap
    variable pin_depth
    variable pin_width
    variable rail_width
    variable landings
    variable steps
    variable step

    lassign [bounds nb_core] core_left core_bottom core_right core_top
    lassign [bounds nb_bias] bias_x1 bias_y1 bias_x2 bias_y2
    lassign [bounds nb_decode] decode_x1 decode_y1 decode_x2 decode_y2
    set plates [lsearch -index 0 -inline $nb_core::blocks capacitor_array]
    lassign $plates name cap_x1 cap_y1 cap_x2 cap_y2
    set shield_low [expr {$cap_y1 + $nb_cap::bus_width + $nb_cap::bus_gap}]
    set shield_high [expr {$cap_y2 - $nb_cap::bus_width - $nb_cap::bus_gap}]
    set track_ends $nb_core::track_span

    # the core's own wires stay claimed, and its blocks too, apart from the MIM array
    set nb_core::blocks [lsearch -all -inline -not -index 0 $nb_core::blocks capacitor_array]
    load nb_top
    set geometry::origin {0 0}

    # core where it was drawn
    place nb_core core 0 0

    # bias and decode side by side under the MIM bottom plate
    set bias_y [expr {$shield_low + $gap - $bias_y1}]
    set decode_y [expr {$shield_low + $gap - $decode_y1}]
    set placed 0
    for {set index 0} {$index < $steps} {incr index} {
        set bias_x [expr {$cap_x1 + $gap + $index * $step - $bias_x1}]
        set decode_x [expr {$bias_x + $bias_x2 + 2 * $gap - $decode_x1}]
        set decode_pins [moved [nb_decode_pins] $decode_x $decode_y]
        set bias_pins [moved [nb_bias_pins] $bias_x $bias_y]
        set lines [lines [concat $bias_pins $decode_pins]]
        set saved [list $nb_core::claims $landings]
        set clear [expr {![catch {
            foreach pin $lines {
                land $pin 0
            }
        }]}]
        lassign $saved ::nb_core::claims landings
        if {$clear} {
            set placed 1
            break
        }
    }
    if {!$placed || $decode_x + $decode_x2 > $cap_x2 - $gap || $bias_y + $bias_y2 > $shield_high - $gap} {
        error "the bias and the decode do not fit under the MIM array"
    }
    place nb_bias bias $bias_x $bias_y
    place nb_decode decode $decode_x $decode_y
    lappend nb_core::blocks [list decode [expr {$decode_x + $decode_x1}] [expr {$decode_y + $decode_y1}] \
        [expr {$decode_x + $decode_x2}] [expr {$decode_y + $decode_y2}]]
    lappend nb_core::blocks [list bias [expr {$bias_x + $bias_x1}] [expr {$bias_y + $bias_y1}] \
        [expr {$bias_x + $bias_x2}] [expr {$bias_y + $bias_y2}]]
    foreach pin $lines {
        land $pin
    }

    # macro edges
    set left [expr {$core_left - 2 * $pin_width - 3 * $gap}]
    set bottom [expr {$core_bottom - 2 * $rail_width - 2 * $gap}]
    set strap_vss [expr {$left + $pin_width + $gap}]
    set strap_vdd [expr {$strap_vss + $pin_width + $gap}]

    # port tracks on from the core to the blocks' lines, and out to the left edge
    foreach net $nb_top::core_nets {
        lassign [dict get $track_ends $net] low high
        set low [expr {$core_left + 0.5}]
        if {[dict exists $landings $net]} {
            set high [expr {max($high, [tcl::mathfunc::max {*}[dict get $landings $net]])}]
            nb_core::horizontal $net [track $net] [expr {[lindex [dict get $track_ends $net] 1] - 0.25}] [expr {$high + 0.25}]
        }
        if {$net in $nb_top::left_pins} {
            nb_core::horizontal $net [track $net] $left $low
        }
    }
    nb_core::horizontal VSS [track VSS] [expr {$strap_vss - 0.25}] $low
    nb_core::horizontal VDD [track VDD] [expr {$strap_vdd - 0.25}] $low
    foreach net [dict keys $nb_top::free_tracks] {
        set xs [dict get $landings $net]
        nb_core::horizontal $net [track $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    }

    # signal pins on the left edge
    foreach net $nb_top::left_pins {
        set y [track $net]
        pin $net metal3 $left [expr {$y - 0.25}] [expr {$left + $pin_depth}] [expr {$y + 0.25}]
    }

    # rails down the left strip to wide pins on the left edge
    # VSS also runs along the bottom edge to shield the input pin.
    set vss_y [expr {$bottom + $rail_width / 2.0}]
    set vdd_y [expr {[track VSS] - 8 * $rail_width}]
    nb_core::via2 $strap_vss [track VSS]
    nb_core::vertical VSS $strap_vss $vss_y [track VSS]
    nb_core::via2 $strap_vdd [track VDD]
    nb_core::vertical VDD $strap_vdd $vdd_y [track VDD]
    pin VDD metal3 $left [expr {$vdd_y - $rail_width / 2.0}] [expr {$strap_vdd + 0.25}] [expr {$vdd_y + $rail_width / 2.0}]
    nb_core::via2 $strap_vdd $vdd_y
    pin VSS metal3 $left $bottom [expr {$strap_vss + 0.25}] [expr {$bottom + $rail_width}]
    nb_core::via2 $strap_vss $vss_y

    # input pin on the bottom edge between VSS shapes, joined to the core's V0SENSE
    set iin_x [dict get $nb_core::down_x IIN]
    set sense_x [dict get $nb_core::down_x V0SENSE]
    foreach x [list $iin_x $sense_x] {
        rect metal2 [expr {$x - 0.25}] [expr {$core_bottom - 1.0}] [expr {$x + 0.25}] [expr {$core_bottom + 0.2}]
    }
    rect metal2 [expr {$iin_x - 0.25}] [expr {$core_bottom - 1.0}] [expr {$sense_x + 0.25}] [expr {$core_bottom - 0.5}]
    set iin_y [expr {$bottom + $rail_width + $gap}]
    rect metal2 [expr {$iin_x - 0.25}] $iin_y [expr {$iin_x + 0.25}] [expr {$core_bottom - 0.5}]
    nb_core::via2 $iin_x $iin_y
    pin IIN metal3 [expr {$iin_x - $pin_width / 2.0}] $bottom [expr {$iin_x + $pin_width / 2.0}] [expr {$iin_y + 0.25}]
    set shield_left [expr {$iin_x - $pin_width / 2.0 - $gap - $rail_width}]
    set shield_right [expr {$iin_x + $pin_width / 2.0 + $gap}]
    rect metal3 $strap_vss $bottom [expr {$shield_left + $rail_width}] [expr {$bottom + $rail_width}]
    rect metal3 $shield_left $bottom [expr {$shield_left + $rail_width}] [expr {$iin_y + 0.25}]
    rect metal3 $shield_right $bottom [expr {$shield_right + $rail_width}] [expr {$iin_y + 0.25}]
    # The right shield joins the left under the input's metal3, on metal2 well below the input's own metal2.
    rect metal2 [expr {$shield_left + 0.5}] $bottom [expr {$shield_right + $rail_width - 0.5}] [expr {$bottom + 0.6}]
    foreach x [list [expr {$shield_left + $rail_width / 2.0}] [expr {$shield_right + $rail_width / 2.0}]] {
        nb_core::via2 $x [expr {$bottom + 0.3}]
    }

    # code, power-down and trim pins from the decode's inputs down to the bottom edge
    foreach pin $decode_pins {
        lassign $pin net layer x1 y1 x2 y2
        if {$net ni $nb_top::bottom_pins} {
            continue
        }
        set x [expr {($x1 + $x2) / 2.0}]
        nb_core::vertical $net $x [expr {$bottom + $pin_depth / 2.0}] $y1
        nb_core::via2 $x [expr {$bottom + $pin_depth / 2.0}]
        pin $net metal3 [expr {$x - $pin_width / 2.0}] $bottom [expr {$x + $pin_width / 2.0}] [expr {$bottom + $pin_depth}]
    }
    select top cell
}

nb_top::draw
file mkdir build/layout
gds write build/layout/nb_top.gds
lef write build/layout/nb_top.lef -hide -pinonly
quit -noprompt
