source [file join [file dirname [info script]] geometry.tcl]

namespace eval nb_decode {
    namespace import ::geometry::um ::geometry::rect ::geometry::via1
    namespace upvar ::geometry origin origin
    variable pins {}

    # One column for each inverter, NMOS under PMOS, with the wells of neighbouring columns abutting.
    # Each pair is the input inverter (its complement line) and the inverter after it (its true line).
    variable pairs {
        CODE0 ENB0 EN0 XP0B XN0B XP0 XN0
        CODE1 ENB1 EN1 XP1B XN1B XP1 XN1
        CODE2 ENB2 EN2 XP2B XN2B XP2 XN2
        CODE3 ENB3 EN3 XP3B XN3B XP3 XN3
        PD SLEEPB SLEEP XPSLEEPB XNSLEEPB XPSLEEP XNSLEEP
        TRIM0 TENB0 TEN0 XPTRIM0B XNTRIM0B XPTRIM0 XNTRIM0
        TRIM1 TENB1 TEN1 XPTRIM1B XNTRIM1B XPTRIM1 XNTRIM1
        TRIM2 TENB2 TEN2 XPTRIM2B XNTRIM2B XPTRIM2 XNTRIM2
        TRIM3 TENB3 TEN3 XPTRIM3B XNTRIM3B XPTRIM3 XNTRIM3
    }

    # The generated devices with their guard rings are 2.46 um wide, so the columns abut.
    variable pitch 2.46
    variable first_column 2.6
    variable nmos_y 2.6
    variable pmos_y 5.375
    variable jumper_y 7.0
    variable top 8.5
    variable pin_depth 1.0
    variable rail_width 1.0
}

proc nb_decode::device {generator w} {
    return [magic::gencell_makecell $generator w $w l 0.5 nf 1 m 1 guard 1]
}

proc nb_decode::place {cell instance x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $instance
}

proc nb_decode::pin {net x1 y1 x2 y2} {
    variable pins
    rect metal2 $x1 $y1 $x2 $y2
    label $net c metal2
    port make
    lappend pins [list $net metal2 [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]]
}

# One inverter in column x. The generator centres each device on its origin, with source and drain
# contacts 0.395 um either side of the gate and a gate pad above and below the channel.
proc nb_decode::inverter {nmos pmos pname nname x} {
    variable nmos_y
    variable pmos_y
    place $nmos $nname $x $nmos_y
    place $pmos $pname $x $pmos_y

    # sources to their guard rings in li
    rect locali [expr {$x - 0.9}] [expr {$nmos_y - 0.1}] [expr {$x - 0.3}] [expr {$nmos_y + 0.1}]
    rect locali [expr {$x - 0.9}] [expr {$pmos_y - 0.1}] [expr {$x - 0.3}] [expr {$pmos_y + 0.1}]

    # rings to the rails
    rect mcon [expr {$x - 0.5}] [expr {$nmos_y - 1.08}] [expr {$x + 0.5}] [expr {$nmos_y - 0.91}]
    rect mcon [expr {$x - 0.5}] [expr {$pmos_y + 1.165}] [expr {$x + 0.5}] [expr {$pmos_y + 1.335}]

    # gates, from the NMOS top pad to the PMOS bottom pad
    rect metal1 [expr {$x - 0.115}] [expr {$nmos_y + 0.4}] [expr {$x + 0.115}] [expr {$pmos_y - 0.655}]

    # Drains join on a strip moved right of the contacts, which keeps 0.14 um from the inner gate pads.
    rect metal1 [expr {$x + 0.37}] [expr {$nmos_y - 0.21}] [expr {$x + 0.6}] [expr {$pmos_y + 0.42}]

    # output stub to its metal2 column
    set middle [expr {($nmos_y + $pmos_y) / 2.0}]
    rect metal1 [expr {$x + 0.37}] [expr {$middle - 0.13}] [expr {$x + 0.96}] [expr {$middle + 0.13}]
    via1 [expr {$x + 0.8}] $middle
    return $middle
}

proc nb_decode::draw {} {
    variable pairs
    variable pitch
    variable first_column
    variable nmos_y
    variable pmos_y
    variable jumper_y
    variable top
    variable pin_depth
    variable rail_width
    variable pins
    if {[lsearch -exact [cellname list allcells] nb_decode] >= 0} {return nb_decode}
    set nmos [device sky130::sky130_fd_pr__nfet_01v8 0.42]
    set pmos [device sky130::sky130_fd_pr__pfet_01v8 0.84]
    load nb_decode
    set origin {0 0}
    set pins {}

    set columns [expr {2 * [llength $pairs] / 7}]
    set last [expr {$first_column + ($columns - 1) * $pitch}]
    set vss_right $rail_width
    set vdd_left [expr {$last + 1.6}]
    set right [expr {$vdd_left + $rail_width}]

    # rails over the guard rings
    rect metal1 0 [expr {$nmos_y - 1.45}] [expr {$last + 1.05}] [expr {$nmos_y - 0.88}]
    rect metal1 [expr {$first_column - 1.05}] [expr {$pmos_y + 1.135}] $right [expr {$pmos_y + 1.65}]

    set x $first_column
    foreach {input complement true pmos_complement nmos_complement pmos_true nmos_true} $pairs {
        set first $x
        set second [expr {$x + $pitch}]
        set middle [inverter $nmos $pmos $pmos_complement $nmos_complement $first]
        inverter $nmos $pmos $pmos_true $nmos_true $second

        # input from the bottom edge to the first NMOS bottom pad
        set pad [expr {$nmos_y - 0.485}]
        via1 $first $pad
        rect metal2 [expr {$first - 0.15}] $pin_depth [expr {$first + 0.15}] [expr {$pad + 0.16}]
        pin $input [expr {$first - 0.25}] 0 [expr {$first + 0.25}] $pin_depth

        # complement up to the top edge, with a jumper over the rail to the second PMOS top pad
        set column [expr {$first + 0.8}]
        rect metal2 [expr {$column - 0.15}] $middle [expr {$column + 0.15}] [expr {$top - $pin_depth}]
        set pad [expr {$pmos_y + 0.74}]
        via1 $second $pad
        rect metal2 [expr {$second - 0.15}] $pad [expr {$second + 0.15}] [expr {$jumper_y + 0.15}]
        rect metal2 [expr {$column - 0.15}] [expr {$jumper_y - 0.15}] [expr {$second + 0.15}] [expr {$jumper_y + 0.15}]
        pin $complement [expr {$column - 0.25}] [expr {$top - $pin_depth}] [expr {$column + 0.25}] $top

        # true line up to the top edge
        set column [expr {$second + 0.8}]
        rect metal2 [expr {$column - 0.15}] $middle [expr {$column + 0.15}] [expr {$top - $pin_depth}]
        pin $true [expr {$column - 0.25}] [expr {$top - $pin_depth}] [expr {$column + 0.25}] $top

        set x [expr {$x + 2 * $pitch}]
    }

    # VSS at the left end and VDD at the right end, each from its rail to the top edge
    set rail [expr {$nmos_y - 1.165}]
    foreach offset {0.25 0.75} {via1 $offset $rail}
    rect metal2 0 [expr {$rail - 0.25}] $vss_right [expr {$top - $pin_depth}]
    pin VSS 0 [expr {$top - $pin_depth}] $vss_right $top
    set rail [expr {$pmos_y + 1.39}]
    foreach offset {0.25 0.75} {via1 [expr {$vdd_left + $offset}] $rail}
    rect metal2 $vdd_left [expr {$rail - 0.25}] $right [expr {$top - $pin_depth}]
    pin VDD $vdd_left [expr {$top - $pin_depth}] $right $top

    select clear
    return nb_decode
}

proc nb_decode {} {return [nb_decode::draw]}

# pins as {net layer x1 y1 x2 y2} in um from the cell's lower-left corner
proc nb_decode_pins {} {
    if {$nb_decode::pins eq {}} {
        error "nb_decode_pins: nb_decode has not been drawn in this session"
    }
    return $nb_decode::pins
}

nb_decode::draw
if {![info exists ::assembling]} {
    file mkdir build/layout
    gds write build/layout/nb_decode.gds
    quit -noprompt
}
