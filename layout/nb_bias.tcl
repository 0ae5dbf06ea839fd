source [file join [file dirname [info script]] geometry.tcl]

namespace eval nb_bias {
    namespace import ::geometry::um ::geometry::rect ::geometry::via1
    variable devices [dict create]
    variable claims {}
    variable landings [dict create]
    variable pins {}
    variable wire 0.3

    # pair array
    # Columns of 20.29 um between contacts leave 2 um gaps, each with a substrate tap down its middle.
    # Rows 0 and 17 and columns 0 and 6 are dummies with every terminal on VSS.
    variable column_pitch 22.29
    variable first_centre 12.145
    variable row_pitch 1.2
    variable first_row 1.5
    variable rows 18
    variable columns 7
    variable bottom_rail 0.325
    variable top_rail 23.1

    # One M1 copy in each row of five; row 15 - r mirrors row r through the centre, so both
    # M1 and M2 have their centroid at the middle of the array.
    variable m1_column {2 0 3 1 4 2 1 3 1 3 2 0 3 1 4 2}

    # middle channel, bottom up; VSS lies next to the devices above so their ring ties drop straight onto it
    variable middle_tracks {degeneration 23.9 pmos_gate 24.6 nmos_gate 25.3 VSS 26.0}
    variable upper 26.8

    # top channel, bottom up
    variable top_nets {chain_29 chain_27 chain_23 chain_15 startup_gate TEN0 TEN1 TEN2 TEN3 SLEEPB SLEEP IB VSS VDD}
    variable top_first 51.0
    variable top_pitch 0.7
    variable ports {VDD VSS IB SLEEP SLEEPB TEN0 TEN1 TEN2 TEN3}
}

proc nb_bias::device {kind} {
    variable devices
    if {[dict exists $devices $kind]} {
        return [dict get $devices $kind]
    }
    set nlvt sky130::sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130::sky130_fd_pr__pfet_01v8_lvt
    set n sky130::sky130_fd_pr__nfet_01v8
    set p sky130::sky130_fd_pr__pfet_01v8
    switch $kind {
        pair {set name [magic::gencell_makecell $nlvt w 0.42 l 20 nf 1 guard 0 m 1 topc 1 botc 0 viagate 0 polycov 70]}
        mirror {set name [magic::gencell_makecell $plvt w 4 l 20 nf 1 guard 1 m 1]}
        pullup {set name [magic::gencell_makecell $plvt w 0.42 l 20 nf 1 guard 1 m 1]}
        sense {set name [magic::gencell_makecell $nlvt w 4 l 1 nf 1 guard 1 m 1]}
        small {set name [magic::gencell_makecell $n w 0.42 l 1 nf 1 guard 1 m 1]}
        small_p {set name [magic::gencell_makecell $p w 0.42 l 1 nf 1 guard 1 m 1]}
        trim {set name [magic::gencell_makecell $n w 21 l 0.15 nf 1 guard 1 m 1]}
        chain {set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 16.3 nx 32 guard 0]}
    }
    dict set devices $kind $name
    return $name
}

# The generators centre each device on its own origin.
proc nb_bias::place {kind instance x y} {
    load nb_bias
    box values [um $x] [um $y] [um $x] [um $y]
    getcell [device $kind] child 0 0 parent [um $x] [um $y]
    identify $instance
    select clear
}

proc nb_bias::mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}

# Every riser, pin and track is checked against the others, since nothing else would catch a
# short between two nets before LVS.
proc nb_bias::claim {layer net a b c d} {
    variable claims
    set x1 [expr {min($a, $c)}]
    set x2 [expr {max($a, $c)}]
    set y1 [expr {min($b, $d)}]
    set y2 [expr {max($b, $d)}]
    foreach other $claims {
        lassign $other layer_other net_other a1 b1 a2 b2
        if {$layer_other ne $layer || $net_other eq $net} {continue}
        if {[geometry::near [list $x1 $y1 $x2 $y2] [list $a1 $b1 $a2 $b2] 0.2]} {
            error "$layer of $net at ($x1 $y1 $x2 $y2) meets $net_other at ($a1 $b1 $a2 $b2)"
        }
    }
    lappend claims [list $layer $net $x1 $y1 $x2 $y2]
}

proc nb_bias::track_y {net} {
    variable middle_tracks
    variable top_nets
    variable top_first
    variable top_pitch
    set index [lsearch -exact $top_nets $net]
    return [expr {$top_first + $top_pitch * $index}]
}

proc nb_bias::middle_y {net} {
    variable middle_tracks
    return [dict get $middle_tracks $net]
}

proc nb_bias::land {channel net x} {
    variable landings
    dict lappend landings [list $channel $net] $x
}

# a metal2 riser from a device terminal to its net's track, up to the top channel or down to the middle one
proc nb_bias::riser {channel net x y} {
    variable wire
    set track [expr {$channel eq "top" ? [track_y $net] : [middle_y $net]}]
    claim metal2 $net [expr {$x - $wire / 2}] [expr {min($y, $track) - 0.16}] [expr {$x + $wire / 2}] [expr {max($y, $track) + 0.16}]
    via1 $x $y
    rect metal2 [expr {$x - $wire / 2}] $y [expr {$x + $wire / 2}] $track
    via1 $x $track
    land $channel $net $x
}

proc nb_bias::rise {net x y} {riser top $net $x $y}
proc nb_bias::drop {net x y} {riser middle $net $x $y}

# a met1 stub from a contact at x1 to a riser at x2
proc nb_bias::stub {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc nb_bias::terminal {direction net x1 x2 y} {
    stub $x1 $x2 $y
    if {$direction eq "up"} {
        rise $net $x2 $y
    } else {
        drop $net $x2 $y
    }
}

# substrate tap with local interconnect only, so that metal1 stubs cross it
proc nb_bias::tap {x y1 y2} {
    rect psd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect locali [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc nb_bias::column_x {column} {
    variable first_centre
    variable column_pitch
    return [expr {$first_centre + $column_pitch * $column}]
}

proc nb_bias::row_y {row} {
    variable first_row
    variable row_pitch
    return [expr {$first_row + $row_pitch * $row}]
}

# contact li of a pair device to a tap beside it
proc nb_bias::li_to_tap {contact tap y} {
    rect locali [expr {min($contact, $tap) - 0.085}] [expr {$y - 0.085}] [expr {max($contact, $tap) + 0.085}] [expr {$y + 0.085}]
}

# contact li of a pair device up and along to its own gate strip
proc nb_bias::li_to_gate {centre side y} {
    set contact [expr {$centre + $side * 10.145}]
    set strip [expr {$centre + $side * 7.0}]
    rect locali [expr {$contact - 0.085}] $y [expr {$contact + 0.085}] [expr {$y + 0.57}]
    rect locali [expr {min($contact, $strip) - 0.085}] [expr {$y + 0.4}] [expr {max($contact, $strip) + 0.085}] [expr {$y + 0.57}]
}

proc nb_bias::pair_array {} {
    variable rows
    variable columns
    variable m1_column
    variable bottom_rail
    variable top_rail
    variable column_pitch
    set right_tap [expr {[column_x [expr {$columns - 1}]] + 11.145}]
    set gap_x {}
    for {set column -1} {$column < $columns} {incr column} {
        lappend gap_x [expr {[column_x $column] + 11.145}]
    }

    # taps and VSS rails
    foreach x $gap_x {
        tap $x [expr {$bottom_rail - 0.2}] [expr {$top_rail + 0.2}]
        mcon $x $bottom_rail
        mcon $x $top_rail
    }
    rect metal1 0 [expr {$bottom_rail - 0.2}] [expr {$right_tap + 0.4}] [expr {$bottom_rail + 0.2}]
    rect metal1 0.6 [expr {$top_rail - 0.2}] [expr {$right_tap + 0.4}] [expr {$top_rail + 0.2}]

    set m1_count 0
    set m2_count 0
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row]
        for {set column 0} {$column < $columns} {incr column} {
            set x [column_x $column]
            set left_tap [lindex $gap_x $column]
            set right_tap [lindex $gap_x [expr {$column + 1}]]
            set active [expr {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1}]
            if {!$active} {
                place pair XDUMMY_${row}_${column} $x [expr {$y + 0.155}]
                li_to_tap [expr {$x - 10.145}] $left_tap $y
                li_to_tap [expr {$x + 10.145}] $right_tap $y
                li_to_gate $x -1 $y
                continue
            }
            # Odd columns face their drain gap to the left, so each gap serves two sources or two drains.
            set k [expr {$column - 1}]
            set drain_side [expr {$k % 2 ? -1 : 1}]
            set drain_tap [expr {$drain_side > 0 ? $right_tap : $left_tap}]
            set source_tap [expr {$drain_side > 0 ? $left_tap : $right_tap}]
            set drain [expr {$x + $drain_side * 10.145}]
            set source [expr {$x - $drain_side * 10.145}]
            if {[lindex $m1_column [expr {$row - 1}]] == $k} {
                place pair XM1_$m1_count $x [expr {$y + 0.155}]
                incr m1_count
                li_to_gate $x $drain_side $y
                li_to_tap $source $source_tap $y
            } else {
                place pair XM2_$m2_count $x [expr {$y + 0.155}]
                incr m2_count
                stub $drain $drain_tap $y
                via1 $drain_tap $y
                stub $source $source_tap $y
                via1 $source_tap $y
            }
            mcon $x [expr {$y + 0.485}]
            via1 $x [expr {$y + 0.485}]
        }
    }

    # risers to the middle channel: gates at column centres, drains and sources at their gaps
    set lowest [row_y 1]
    for {set column 1} {$column < $columns - 1} {incr column} {
        drop nmos_gate [column_x $column] [expr {$lowest + 0.485}]
    }
    for {set gap 1} {$gap < $columns} {incr gap} {
        set net [expr {$gap % 2 ? "degeneration" : "pmos_gate"}]
        drop $net [lindex $gap_x $gap] $lowest
    }
}

# Stacked devices overlap their wells, and each ring ties through the source stub above its bar.
proc nb_bias::mirrors {centre} {
    variable upper
    set pitch 6.15
    set low [expr {$upper + 3.1}]
    foreach {instance net direction riser} {XM5 IB up 12.9 XM4 nmos_gate down 12.2 XM3 pmos_gate down 11.5} {
        place mirror $instance $centre $low
        # source and well to VDD
        stub [expr {$centre - 11.5}] [expr {$centre - 10.03}] $low
        mcon [expr {$centre - 10.715}] $low
        via1 [expr {$centre - 11.5}] $low
        terminal $direction $net [expr {$centre + 10.03}] [expr {$centre + $riser}] $low
        via1 $centre [expr {$low + 2.32}]
        set top $low
        set low [expr {$low + $pitch}]
    }
    rise VDD [expr {$centre - 11.5}] [expr {$upper + 3.1}]
    # gates, the diode's drain and the pair array's drains on one net
    drop pmos_gate $centre [expr {$top + 2.32}]
}

proc nb_bias::pullup {centre} {
    variable upper
    set pitch 2.55
    set y0 [expr {$upper + 1.305}]
    for {set index 0} {$index < 8} {incr index} {
        set y [expr {$y0 + $pitch * $index}]
        place pullup XPULLUP_$index $centre $y
        via1 $centre [expr {$y + 0.53}]
        # The chain zigzags, each pair of neighbours joined at the end they share.
        set side [expr {$index % 2 ? -1 : 1}]
        if {$index < 7} {
            set x [expr {$centre + $side * 11.5}]
            stub [expr {$centre + $side * 10.03}] $x $y
            stub [expr {$centre + $side * 10.03}] $x [expr {$y + $pitch}]
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + $pitch + 0.13}]
        }
    }
    # first source and the well to VDD, last drain to the start-up node
    stub [expr {$centre - 11.5}] [expr {$centre - 10.03}] $y0
    mcon [expr {$centre - 10.715}] $y0
    rise VDD [expr {$centre - 11.5}] $y0
    set y7 [expr {$y0 + 7 * $pitch}]
    terminal up startup_gate [expr {$centre - 10.03}] [expr {$centre - 12.2}] $y7
    # gates on SLEEP
    set gate_top [expr {$y7 + 0.53}]
    rect metal2 [expr {$centre - 0.15}] [expr {$y0 + 0.53}] [expr {$centre + 0.15}] $gate_top
    claim metal2 SLEEP [expr {$centre - 0.15}] [expr {$y0 + 0.37}] [expr {$centre + 0.15}] $gate_top
    rise SLEEP $centre $gate_top
}

# small devices in one row, source on the left with the ring tied to it, gate riser in the middle
proc nb_bias::switches {first} {
    variable upper
    set y [expr {$upper + 3.0}]
    set x $first
    foreach {kind instance source source_way gate gate_way drain drain_way} {
        small_p XOFF_PMOS VDD up SLEEPB up pmos_gate down
        sense XSENSE VSS down nmos_gate down startup_gate up
        small XINJECT VSS down startup_gate up pmos_gate down
        small XOFF_NMOS VSS down SLEEP up nmos_gate down
        small XOFF_OUTPUT VSS down SLEEP up IB up
        small XOFF_STARTUP VSS down SLEEP up startup_gate up
    } {
        place $kind $instance $x $y
        set pad [dict get {small_p 0.53 sense 2.275 small 0.485} $kind]
        terminal $source_way $source [expr {$x - 0.53}] [expr {$x - 1.9}] $y
        mcon [expr {$x - 1.215}] $y
        terminal $drain_way $drain [expr {$x + 0.53}] [expr {$x + 1.9}] $y
        if {$gate_way eq "up"} {
            rise $gate $x [expr {$y + $pad}]
        } else {
            drop $gate $x [expr {$y - $pad}]
        }
        set x [expr {$x + 4.6}]
    }
    return [expr {$x - 4.6 + 2.3}]
}

# 30 segments in series and a shorted dummy at each end, one generated array of 32
proc nb_bias::chain {left} {
    variable upper
    set centre [expr {$left + 30.2}]
    set y [expr {$upper + 10.73}]
    place chain XR $centre $y
    set top [expr {$y + 9.3}]
    set bottom [expr {$y - 9.3}]
    set vss [middle_y VSS]
    for {set segment 1} {$segment < 30} {incr segment} {
        set x1 [expr {$centre - 29.295 + 1.89 * $segment}]
        set x2 [expr {$x1 + 1.89}]
        set at [expr {$segment % 2 ? $top : $bottom}]
        rect metal1 [expr {$x1 - 0.3}] [expr {$at - 0.3}] [expr {$x2 + 0.3}] [expr {$at + 0.3}]
        if {$segment in {15 23 27 29}} {
            rise chain_$segment [expr {($x1 + $x2) / 2}] $top
        }
    }
    # the first segment's free end carries M2's sources
    drop degeneration [expr {$centre - 29.295 + 1.89}] $bottom
    # the last segment's free end and both dummies to VSS
    foreach segment {0 31} {
        set x [expr {$centre - 29.295 + 1.89 * $segment}]
        rect metal1 [expr {$x - 0.3}] $vss [expr {$x + 0.3}] [expr {$y + 10.2}]
    }
    set x30 [expr {$centre - 29.295 + 1.89 * 30}]
    rect metal1 [expr {$x30 - 0.3}] [expr {$bottom - 0.3}] [expr {$x30 + 2.19}] [expr {$bottom + 0.3}]
    return [expr {$left + 60.4}]
}

# trim switches, each bypassing its group of segments, rings tied down to VSS
proc nb_bias::trims {first} {
    variable upper
    set y [expr {$upper + 11.5}]
    set vss [middle_y VSS]
    set x $first
    foreach {instance source gate drain} {
        XTRIM3 chain_15 TEN3 chain_23
        XTRIM2 chain_23 TEN2 chain_27
        XTRIM1 chain_27 TEN1 chain_29
        XTRIM0 chain_29 TEN0 VSS
    } {
        place trim $instance $x $y
        terminal up $source [expr {$x - 0.105}] [expr {$x - 1.5}] [expr {$y + 9.5}]
        if {$drain eq "VSS"} {
            terminal down VSS [expr {$x + 0.105}] [expr {$x + 1.5}] [expr {$y - 9.5}]
        } else {
            terminal up $drain [expr {$x + 0.105}] [expr {$x + 1.5}] [expr {$y + 9.5}]
        }
        rise $gate $x [expr {$y + 10.775}]
        # The generator's unused lower gate pad is below the minimum metal1 area.
        rect metal1 [expr {$x - 0.145}] [expr {$y - 11.0}] [expr {$x + 0.145}] [expr {$y - 10.66}]
        mcon $x [expr {$y - 11.285}]
        rect metal1 [expr {$x - 0.145}] $vss [expr {$x + 0.145}] [expr {$y - 11.285}]
        set x [expr {$x + 4.0}]
    }
    return [expr {$x - 4.0 + 2.0}]
}

# channel tracks from the first landing to the last
proc nb_bias::tracks {} {
    variable landings
    variable wire
    dict for {key xs} $landings {
        lassign $key channel net
        set y [expr {$channel eq "top" ? [track_y $net] : [middle_y $net]}]
        set half [expr {$net eq "VSS" && $channel eq "middle" ? 0.25 : $wire / 2}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        claim metal1 $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}

# a pin on the top edge at the first free place right of x
proc nb_bias::pin {net x top} {
    variable claims
    variable pins
    set width [expr {$net in {VDD VSS} ? 1.0 : 0.5}]
    set y [track_y $net]
    for {set step 0} {$step < 2000} {incr step} {
        set x1 [expr {$x + 0.1 * $step}]
        set x2 [expr {$x1 + $width}]
        if {[catch {claim metal2 $net $x1 [expr {$y - 0.16}] $x2 $top}] == 0} {
            rect metal2 $x1 [expr {$y - 0.16}] $x2 $top
            via1 [expr {($x1 + $x2) / 2}] $y
            land top $net [expr {($x1 + $x2) / 2}]
            box values [um $x1] [um [expr {$top - 1.0}]] [um $x2] [um $top]
            label $net c metal2
            port make
            lappend pins [list $net metal2 [format %.3f $x1] [format %.3f [expr {$top - 1.0}]] [format %.3f $x2] [format %.3f $top]]
            return $x2
        }
    }
    error "no room on the top edge for pin $net"
}

proc nb_bias::draw {} {
    variable ports
    variable top_nets
    variable top_rail
    variable claims
    variable landings
    variable pins
    set claims {}
    set landings [dict create]
    set pins {}
    load nb_bias
    set geometry::origin {0 0}

    pair_array

    # upper row, left to right
    mirrors 14.2
    pullup 40.3
    set right [switches 55.6]
    set right [chain [expr {$right + 1.0}]]
    set right [trims [expr {$right + 2.5}]]

    # VSS from the pair array's top rail up both channels
    via1 1.0 $top_rail
    rise VSS 1.0 $top_rail
    via1 1.0 [middle_y VSS]
    land middle VSS 1.0

    # pins in port order along the top edge
    set top [expr {[track_y [lindex $top_nets end]] + 1.5}]
    set x 2.0
    foreach net $ports {
        set x [expr {[pin $net $x $top] + 1.0}]
    }
    tracks
    select top cell
}

proc nb_bias {} {
    if {[lsearch -exact [cellname list allcells] nb_bias] < 0} {
        nb_bias::draw
    }
    return nb_bias
}

# pins as {net layer x1 y1 x2 y2} in um in the cell's own coordinates
proc nb_bias_pins {} {
    if {$nb_bias::pins eq {}} {
        error "nb_bias_pins: nb_bias has not been drawn in this session"
    }
    return $nb_bias::pins
}

if {[info exists ::assembling]} {
    nb_bias
    return
}
nb_bias
file mkdir build/layout
gds write build/layout/nb_bias.gds
quit -noprompt
