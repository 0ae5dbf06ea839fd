set layout_folder [file dirname [info script]]
source [file join $layout_folder nb_units.tcl]
source [file join $layout_folder nb_cap.tcl]
source [file join $layout_folder nb_ota.tcl]
source [file join $layout_folder nb_clamp.tcl]

namespace eval nb_core {
    namespace import ::geometry::um ::geometry::rect ::geometry::near
    variable wire 0.5
    variable pitch 1.0
    variable gutter_pitch 1.5
    variable series_length 6
    variable gap 3.0

    # channel tracks, bottom up
    # The outputs lie under the static code lines, away from V0 and the integrator nodes. A coupling of
    # 1 fF from V0 into an output or into a Gm2 or Gm3 mirror node moves the low-pass output at 10 f0 by 0.4 dB.
    # The mirror nodes of the tuned OTAs come last, next to the OTAs. Quiet nets part DP from DN.
    variable nets {
        VSS VDD ILP IHP IBP IBS IAP SLEEPB SLEEP ENB3 ENB2 ENB1 ENB0 EN3 EN2 EN1 EN0
        IIN V1 C2_TOP C3_TOP V2
        GM1_DP IB GM1_DN GM0_DP VCM GM0_DN
        GM3_DP GM3_DUMMY_P GM3_DN GM3_DUMMY_N GM2_DUMMY_N GM2_DP GM2_DUMMY_P GM2_DN
    }
    variable ports {VDD VSS VCM IIN V0SENSE ILP IHP IBP IBS IAP IB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 SLEEP SLEEPB}

    # Both ends of the Gm0 loop leave the input array downwards, so V0 carries no track out to the core's side.
    variable down_ports {IIN V0SENSE}
    variable down_x [dict create]
    variable bottom_edge 0

    # V0 leaves Gm2 and Gm3 on the side away from the low-pass output.
    variable escape_side [dict create IIN left]

    variable channel_bottom 0
    variable track_span [dict create]
    variable gutter_next [dict create]
    variable escape_next [dict create]
    variable left_edge 0
    variable claims [dict create metal2 {} metal3 {}]
    variable blocks {}
}

proc nb_core::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc nb_core::via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc nb_core::via3 {x y} {
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Every wire drawn here is checked against the others and against the blocks, since nothing else
# would catch a short between two nets before LVS.
proc nb_core::claim {layer net x1 y1 x2 y2} {
    variable claims
    variable blocks
    set space [dict get {metal2 0.2 metal3 0.35} $layer]
    foreach claim [dict get $claims $layer] {
        lassign $claim other a1 b1 a2 b2
        if {$other ne $net && [near [list $x1 $y1 $x2 $y2] [list $a1 $b1 $a2 $b2] $space]} {
            error "$layer of $net at ($x1 $y1 $x2 $y2) meets $other at ($a1 $b1 $a2 $b2)"
        }
    }
    foreach block $blocks {
        lassign $block name a1 b1 a2 b2
        if {[near [list $x1 $y1 $x2 $y2] [list $a1 $b1 $a2 $b2] -0.05]} {
            error "$layer of $net at ($x1 $y1 $x2 $y2) crosses block $name"
        }
    }
    dict lappend claims $layer [list $net $x1 $y1 $x2 $y2]
}

proc nb_core::vertical {net x y1 y2} {
    variable wire
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    claim metal2 $net [expr {$x - $wire / 2}] $low [expr {$x + $wire / 2}] $high
    rect metal2 [expr {$x - $wire / 2}] $low [expr {$x + $wire / 2}] $high
}

proc nb_core::horizontal {net y x1 x2} {
    variable wire
    set low [expr {min($x1, $x2)}]
    set high [expr {max($x1, $x2)}]
    claim metal3 $net $low [expr {$y - $wire / 2}] $high [expr {$y + $wire / 2}]
    rect metal3 $low [expr {$y - $wire / 2}] $high [expr {$y + $wire / 2}]
}

proc nb_core::track {net} {
    variable nets
    variable channel_bottom
    variable pitch
    set index [lsearch -exact $nets $net]
    if {$index < 0} {
        error "no channel track for net $net"
    }
    return [expr {$channel_bottom + $pitch * ($index + 1)}]
}

proc nb_core::channel_top {} {
    variable nets
    variable channel_bottom
    variable pitch
    return [expr {$channel_bottom + $pitch * ([llength $nets] + 1)}]
}

# a via onto the track, remembered for the track's extent
proc nb_core::land {net x} {
    variable track_span
    set y [track $net]
    via2 $x $y
    if {[dict exists $track_span $net]} {
        lassign [dict get $track_span $net] low high
        dict set track_span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $net [list $x $x]
    }
}

proc nb_core::gutter {name} {
    variable gutter_next
    variable gutter_pitch
    lassign [dict get $gutter_next $name] x step
    dict set gutter_next $name [list [expr {$x + $step * $gutter_pitch}] $step]
    return $x
}

proc nb_core::escape {name} {
    variable escape_next
    variable pitch
    set y [dict get $escape_next $name]
    dict set escape_next $name [expr {$y + $pitch}]
    return $y
}

proc nb_core::place {cell instance x y} {
    variable blocks
    lassign [size $cell] width height
    load nb_core
    lappend blocks [list $instance $x $y [expr {$x + $width}] [expr {$y + $height}]]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
}

proc nb_core::size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# straight down or up into the channel
proc nb_core::straight {net layer x1 y1 x2 y2} {
    set x [expr {($x1 + $x2) / 2.0}]
    set y [track $net]
    if {$layer eq "metal3"} {
        set middle [expr {($y1 + $y2) / 2.0}]
        via2 $x $middle
        rect metal2 [expr {$x - 0.25}] [expr {$y > $y2 ? $middle : $y1}] [expr {$x + 0.25}] [expr {$y > $y2 ? $y2 : $middle}]
    }
    if {$y > $y2} {
        vertical $net $x $y2 $y
    } else {
        vertical $net $x $y $y1
    }
    land $net $x
}

# a bus on a block's side, out to a gutter and along it to the channel
proc nb_core::sideways {net layer x1 y1 x2 y2 side gutter_name} {
    set y [expr {($y1 + $y2) / 2.0}]
    set x [gutter $gutter_name]
    set edge [expr {$side eq "left" ? $x1 : $x2}]
    if {$layer eq "metal4"} {
        set inside [expr {$side eq "left" ? $x1 + 0.4 : $x2 - 0.4}]
        via3 $inside $y
        rect metal3 $edge [expr {$y - 0.25}] $inside [expr {$y + 0.25}]
    }
    horizontal $net $y $x $edge
    via2 $x $y
    if {$net in $nb_core::down_ports} {
        variable bottom_edge
        variable wire
        vertical $net $x $bottom_edge $y
        rect metal2 [expr {$x - $wire / 2}] $bottom_edge [expr {$x + $wire / 2}] [expr {$bottom_edge + 1}]
        label $net c metal2
        port make
        dict set nb_core::down_x $net $x
        if {$net ni $nb_core::nets} {
            return
        }
    }
    vertical $net $x $y [track $net]
    land $net $x
}

# a pin on the far side of a block from the channel, over the block's edge and down a gutter
proc nb_core::around {net layer x1 y1 x2 y2 escape_name gutter_name} {
    set x [expr {($x1 + $x2) / 2.0}]
    set y [escape $escape_name]
    if {$layer eq "metal3"} {
        set middle [expr {($y1 + $y2) / 2.0}]
        via2 $x $middle
        rect metal2 [expr {$x - 0.25}] $middle [expr {$x + 0.25}] $y2
    }
    vertical $net $x $y2 $y
    via2 $x $y
    set down [gutter $gutter_name]
    horizontal $net $y $x $down
    via2 $down $y
    vertical $net $down $y [track $net]
    land $net $down
}

proc nb_core::tracks {} {
    variable track_span
    variable ports
    variable left_edge
    variable wire
    dict for {net span} $track_span {
        lassign $span low high
        if {$net in $ports && $net ni $nb_core::down_ports} {
            set low $left_edge
        }
        horizontal $net [track $net] $low [expr {$high + 0.25}]
    }
    foreach net $ports {
        if {$net in $nb_core::down_ports} {
            continue
        }
        if {![dict exists $track_span $net]} {
            error "port $net reaches no block"
        }
        set y [track $net]
        rect metal3 $left_edge [expr {$y - $wire / 2}] [expr {$left_edge + 1}] [expr {$y + $wire / 2}]
        label $net c metal3
        port make
    }
}

# the drawn pins of a block, in the core's coordinates, with their side and the core's net
proc nb_core::pins {pins x y width height rename} {
    set found {}
    foreach pin $pins {
        lassign $pin net layer x1 y1 x2 y2
        if {[dict exists $rename $net]} {
            set net [dict get $rename $net]
        }
        if {$net eq ""} {
            continue
        }
        if {abs($x1) < 0.01 && abs($x2 - $width) < 0.01} {
            set side both
        } elseif {abs($x1) < 0.01} {
            set side left
        } elseif {abs($x2 - $width) < 0.01} {
            set side right
        } elseif {abs($y2 - $height) < 0.01} {
            set side top
        } elseif {abs($y1) < 0.01} {
            set side bottom
        } else {
            error "pin $net of a block lies off its edges"
        }
        lappend found [list $net $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] $side]
    }
    return $found
}

# the middle of a named pin along x
proc nb_core::pin_x {pins net} {
    foreach pin $pins {
        lassign $pin name layer x1 y1 x2 y2
        if {$name eq $net} {
            return [expr {($x1 + $x2) / 2.0}]
        }
    }
    error "no pin $net"
}

proc nb_core::cap_pins {} {
    set found {}
    dict for {net pin} [nb_cap_pins] {
        lassign $pin layer box
        lappend found [list $net $layer {*}$box]
    }
    return $found
}

# a block under the channel sends top pins straight up and side pins along a gutter
proc nb_core::below {pins gutters} {
    foreach pin $pins {
        lassign $pin net layer x1 y1 x2 y2 side
        switch $side {
            top {straight $net $layer $x1 $y1 $x2 $y2}
            left - right {sideways $net $layer $x1 $y1 $x2 $y2 $side [dict get $gutters $side]}
            both {
                set side [dict get $gutters both]
                sideways $net $layer $x1 $y1 $x2 $y2 $side [dict get $gutters $side]
            }
            default {error "pin $net faces away from the channel"}
        }
    }
}

# a block over the channel sends bottom pins straight down and the rest round its sides
proc nb_core::above {pins gutters escape_name centre} {
    foreach pin $pins {
        lassign $pin net layer x1 y1 x2 y2 side
        switch $side {
            bottom {straight $net $layer $x1 $y1 $x2 $y2}
            top {
                set toward [expr {($x1 + $x2) / 2.0 < $centre ? "left" : "right"}]
                if {[dict exists $nb_core::escape_side $net]} {
                    set toward [dict get $nb_core::escape_side $net]
                }
                around $net $layer $x1 $y1 $x2 $y2 $escape_name [dict get $gutters $toward]
            }
            left - right {sideways $net $layer $x1 $y1 $x2 $y2 $side [dict get $gutters $side]}
            both {
                set side [dict get $gutters both]
                sideways $net $layer $x1 $y1 $x2 $y2 $side [dict get $gutters $side]
            }
        }
    }
}

# series resistor of an integrator, its top end on the integrator node
proc nb_core::series_resistor {instance x y top bottom} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 ${instance}_scratch w 1.41 l $nb_core::series_length
    set cell [instance list celldef ${instance}_scratch]
    select cell ${instance}_scratch
    delete
    select clear
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
    set end [expr {$nb_core::series_length / 2.0 + 1.0}]
    via1 [expr {$x + 0.45}] [expr {$y + $end}]
    via1 [expr {$x - 0.45}] [expr {$y - $end}]
    vertical $top [expr {$x + 0.45}] [expr {$y + $end}] [track $top]
    land $top [expr {$x + 0.45}]
    vertical $bottom [expr {$x - 0.45}] [expr {$y - $end}] [track $bottom]
    land $bottom [expr {$x - 0.45}]
}

proc nb_core::draw {} {
    variable gap
    variable channel_bottom
    variable gutter_next
    variable escape_next
    variable left_edge
    variable bottom_edge

    # blocks
    set tuned [nb_units_tuned_array]
    set fast [nb_units_fast_array]
    set capacitors [nb_cap_array]
    set ota [nb_ota]
    set single [nb_ota_single]
    set clamp [nb_clamp]
    lassign [size $tuned] tuned_width tuned_height
    lassign [size $fast] fast_width fast_height
    lassign [size $capacitors] cap_width cap_height
    lassign [size $ota] ota_width ota_height
    lassign [size $single] single_width single_height
    lassign [size $clamp] clamp_width clamp_height

    load nb_core
    box values 0 0 0 0
    set geometry::origin {0 0}

    # lower row: unit arrays, series resistors and capacitors, tops level under the channel
    set row_top [expr {max($tuned_height, $cap_height)}]
    set fast_x 90
    set clamp_x [expr {$fast_x - $clamp_width - 20}]
    set tuned_x [expr {$fast_x + $fast_width + 24}]
    set resistor_x [expr {$tuned_x + $tuned_width + 17}]
    set cap_x [expr {$resistor_x + 16}]
    set channel_bottom [expr {$row_top + $gap}]
    set upper_row [expr {[channel_top] + $gap}]
    set left_edge 0
    set bottom_edge 0

    place $tuned tuned_array $tuned_x [expr {$row_top - $tuned_height}]
    place $fast fast_array $fast_x [expr {$row_top - $fast_height}]
    place $capacitors capacitor_array $cap_x [expr {$row_top - $cap_height}]
    place $clamp input_clamp $clamp_x [expr {$row_top - $clamp_height}]

    # upper row: the four OTAs over their units
    # Gm0 and Gm2 stand over their units with DP on the units' DP column, Gm1 and Gm3 beside them.
    set gm0_x [expr {$fast_x + [pin_x [nb_units_pins $fast] GM0_DP] - [pin_x [nb_ota_pins $single] DP]}]
    set gm1_x [expr {$gm0_x - $ota_width - 12}]
    set gm2_x [expr {$tuned_x + [pin_x [nb_units_pins $tuned] GM2_DP] - [pin_x [nb_ota_pins $ota] DP]}]
    set gm3_x [expr {$gm2_x + $ota_width + 16}]
    place $ota gm2_ota $gm2_x $upper_row
    place $ota gm3_ota $gm3_x $upper_row
    place $single gm0_ota $gm0_x $upper_row
    place $ota gm1_ota $gm1_x $upper_row

    # gutters, each stepping away from its block
    dict set gutter_next tuned_left [list [expr {$tuned_x - 1.5}] -1]
    dict set gutter_next fast_left [list [expr {$fast_x - 1.5}] -1]
    dict set gutter_next cap_left [list [expr {$cap_x - 1.5}] -1]
    foreach {name x width} [list gm2 $gm2_x $ota_width gm3 $gm3_x $ota_width gm0 $gm0_x $single_width gm1 $gm1_x $ota_width] {
        dict set gutter_next ${name}_left [list [expr {$x - 1.5}] -1]
        dict set gutter_next ${name}_right [list [expr {$x + $width + 1.5}] 1]
        dict set escape_next $name [expr {$upper_row + [lindex [size [expr {$name eq "gm0" ? $single : $ota}]] 1] + 1.5}]
    }
    load nb_core

    # unit arrays and capacitors
    below [pins [nb_units_pins $tuned] $tuned_x [expr {$row_top - $tuned_height}] $tuned_width $tuned_height {}] \
        {left tuned_left right tuned_left both left}
    below [pins [nb_units_pins $fast] $fast_x [expr {$row_top - $fast_height}] $fast_width $fast_height {}] \
        {left fast_left right fast_left both left}
    below [pins [cap_pins] $cap_x [expr {$row_top - $cap_height}] $cap_width $cap_height {V1 C2_TOP V2 C3_TOP}] \
        {left cap_left right cap_left both left}
    below [pins [nb_clamp_pins] $clamp_x [expr {$row_top - $clamp_height}] $clamp_width $clamp_height {}] {}
    series_resistor series_c2 $resistor_x [expr {$row_top - 8}] V1 C2_TOP
    series_resistor series_c3 [expr {$resistor_x + 6}] [expr {$row_top - 8}] V2 C3_TOP

    # OTAs
    set outputs [dict create \
        gm0 {DP GM0_DP DN GM0_DN OP1 IIN VBN IB} \
        gm1 {DP GM1_DP DN GM1_DN DUMMY_P {} DUMMY_N {} OP1 IBS OP2 IAP ON1 V1 ON2 IHP VBN IB} \
        gm2 {DP GM2_DP DN GM2_DN DUMMY_P GM2_DUMMY_P DUMMY_N GM2_DUMMY_N OP1 V2 OP2 IBP ON1 IIN ON2 IAP VBN IB} \
        gm3 {DP GM3_DP DN GM3_DN DUMMY_P GM3_DUMMY_P DUMMY_N GM3_DUMMY_N OP1 IBS OP2 IAP ON1 IIN ON2 ILP VBN IB}]
    foreach {name x} [list gm2 $gm2_x gm3 $gm3_x gm0 $gm0_x gm1 $gm1_x] {
        set cell [expr {$name eq "gm0" ? $single : $ota}]
        lassign [size $cell] width height
        load nb_core
        above [pins [nb_ota_pins $cell] $x $upper_row $width $height [dict get $outputs $name]] \
            [list left ${name}_left right ${name}_right both left] $name [expr {$x + $width / 2.0}]
    }

    # channel tracks and ports
    set left_edge [expr {[lindex [dict get $gutter_next gm1_left] 0] - 2}]
    tracks
    select top cell
}

nb_core::draw
if {![info exists ::assembling]} {
    file mkdir build/layout
    gds write build/layout/nb_core.gds
    quit -noprompt
}
