source [file join [file dirname [info script]] geometry.tcl]

namespace eval nb_clamp {
    namespace import ::geometry::*
    namespace upvar ::geometry origin origin
    variable pins {}

    # device centres, and pin columns on the top edge
    # Every net leaves on its own metal2 column, so the core routes the cell like a unit array.
    variable row 1.42
    variable nmos_x 2.2
    variable pmos_x 5.2
    variable top 4.6
    variable columns {VSS 0.7 SLEEP 2.2 VCM 3.7 SLEEPB 5.2 IIN 6.7 VDD 8.2}
}

proc nb_clamp::via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a metal2 column from y up to the top edge, ending in the net's pin
proc nb_clamp::rise {net y} {
    variable columns
    variable top
    variable pins
    set x [dict get $columns $net]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] $top
    rect metal2 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] $top
    label $net c metal2
    port make
    lappend pins [list $net metal2 [format %.3f [expr {$x - 0.25}]] [format %.3f [expr {$top - 1.0}]] \
        [format %.3f [expr {$x + 0.25}]] [format %.3f $top]]
}

# contacts down the left or right bar of a device's guard ring
proc nb_clamp::ring_contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.7}] [expr {$x + 0.085}] [expr {$y + 0.7}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.76}] [expr {$x + 0.145}] [expr {$y + 0.76}]
}

proc nb_clamp::device {generator} {
    return [magic::gencell_makecell $generator w 1 l 0.35 nf 1 m 1 guard 1 topc 1 botc 0]
}

proc nb_clamp::draw {} {
    variable row
    variable nmos_x
    variable pmos_x
    variable columns
    variable pins
    if {[lsearch -exact [cellname list allcells] nb_clamp] >= 0} {return nb_clamp}
    set nmos [device sky130::sky130_fd_pr__nfet_01v8_lvt]
    set pmos [device sky130::sky130_fd_pr__pfet_01v8_lvt]
    load nb_clamp
    set origin {0 0}
    set pins {}

    # The generator centres each device on its origin with its gate pad above the diffusion,
    # and its contact columns 0.32 um either side of the gate.
    getcell $nmos child 0 0 parent [um $nmos_x] [um $row]
    identify XCLAMPN
    getcell $pmos child 0 0 parent [um $pmos_x] [um $row]
    identify XCLAMPP

    # VCM on the inner columns
    set y [expr {$row + 0.1}]
    rect metal1 [expr {$nmos_x + 0.205}] [expr {$y - 0.13}] [expr {$pmos_x - 0.205}] [expr {$y + 0.13}]
    via [dict get $columns VCM] $y
    rise VCM $y

    # IIN on the outer columns, under VCM
    set y [expr {$row - 0.45}]
    via [expr {$nmos_x - 0.32}] $y
    via [expr {$pmos_x + 0.32}] $y
    rect metal2 [expr {$nmos_x - 0.48}] [expr {$y - 0.16}] [expr {[dict get $columns IIN] + 0.15}] [expr {$y + 0.16}]
    rise IIN $y

    # gates
    via $nmos_x [expr {$row + 0.7}]
    rise SLEEP [expr {$row + 0.7}]
    via $pmos_x [expr {$row + 0.7}]
    rise SLEEPB [expr {$row + 0.7}]

    # substrate ring to VSS, well ring to VDD
    set ring [expr {$nmos_x - 0.89}]
    ring_contact $ring $row
    rect metal1 0 [expr {$row - 0.13}] $ring [expr {$row + 0.13}]
    via [dict get $columns VSS] $row
    rise VSS $row
    set ring [expr {$pmos_x + 0.89}]
    ring_contact $ring $row
    set y [expr {$row + 0.5}]
    set right [expr {[dict get $columns VDD] + 0.45}]
    rect metal1 $ring [expr {$y - 0.13}] $right [expr {$y + 0.13}]
    via [dict get $columns VDD] $y
    rise VDD $y

    select clear
    return nb_clamp
}

proc nb_clamp {} {return [nb_clamp::draw]}

# pins as {net layer x1 y1 x2 y2} in um from the cell's lower-left corner
proc nb_clamp_pins {} {
    if {$nb_clamp::pins eq {}} {
        error "nb_clamp_pins: nb_clamp has not been drawn in this session"
    }
    return $nb_clamp::pins
}
