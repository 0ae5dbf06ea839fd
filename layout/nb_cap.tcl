namespace eval nb_cap {
    variable unit_half_width 13.43
    variable unit_half_height 12.7
    variable pitch_x 28.06
    variable pitch_y 26.6
    variable columns 8
    variable rows 4
    # The generator's top-plate contact covers 10% of the plate, a strip 2.47 um
    # wide down its middle.  Magic counts met4 over met3 inside a MIM as wiring
    # (about 51 fF a unit at full cover), although the CAPM plate sits between.
    variable coverage 10
    variable plate_offset 0.73
    variable strap_half_width 1.235
    variable bus_width 2.0
    variable bus_gap 1.2
    variable pin_size 2.0
    # C2 (V1) takes columns 0, 3, 5 and 6 and C3 (V2) the others.  Columns 4 to 7
    # are turned by 180 degrees, so the array maps onto itself with C2 and C3
    # exchanged, and both see the same edges, neighbours and strap.
    variable column_nets {V1 V2 V2 V1 V2 V1 V1 V2}
}

proc nb_cap_paint {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc nb_cap_label {name layer x0 y0 x1 y1} {
    nb_cap_paint $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc nb_cap_width {} {
    set width [expr {($nb_cap::columns - 1) * $nb_cap::pitch_x + 2 * $nb_cap::unit_half_width}]
    return [format %.3f $width]
}

proc nb_cap_height {} {
    set plates [expr {($nb_cap::rows - 1) * $nb_cap::pitch_y + 2 * $nb_cap::unit_half_height}]
    return [format %.3f [expr {$plates + 2 * ($nb_cap::bus_width + $nb_cap::bus_gap)}]]
}

proc nb_cap_column_x {column} {
    return [expr {$nb_cap::unit_half_width + $column * $nb_cap::pitch_x}]
}

proc nb_cap_row_y {row} {
    return [expr {$nb_cap::bus_width + $nb_cap::bus_gap + $nb_cap::unit_half_height + $row * $nb_cap::pitch_y}]
}

proc nb_cap_turned {column} {
    return [expr {$column >= $nb_cap::columns / 2}]
}

# kit generator unit
proc nb_cap_unit {} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 nb_cap_scratch w 25 l 25 ccov $nb_cap::coverage
    set cell [instance list celldef nb_cap_scratch]
    select cell nb_cap_scratch
    delete
    select clear
    return $cell
}

proc nb_cap_place {cell name x y turned} {
    set orientation [expr {$turned ? 180 : 0}]
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc nb_cap_pins {} {
    set height [nb_cap_height]
    set size $nb_cap::pin_size
    set middle [expr {$height / 2.0}]
    return [dict create \
        V1 [list metal4 [list 0 [format %.3f [expr {$height - $size}]] $size $height]] \
        V2 [list metal4 [list 0 0 $size $size]] \
        VSS [list metal3 [list 0 [format %.3f [expr {$middle - $size / 2}]] $size [format %.3f [expr {$middle + $size / 2}]]]]]
}

proc nb_cap_array {} {
    load nb_cap_array
    set cell [nb_cap_unit]
    set width [nb_cap_width]
    set height [nb_cap_height]
    set top_row [expr {$nb_cap::rows - 1}]
    set bottom_plate [expr {[nb_cap_row_y 0] - $nb_cap::unit_half_height}]
    set top_plate [expr {[nb_cap_row_y $top_row] + $nb_cap::unit_half_height}]

    # units
    set count [dict create V1 0 V2 0]
    for {set column 0} {$column < $nb_cap::columns} {incr column} {
        set net [lindex $nb_cap::column_nets $column]
        set prefix [dict get {V1 C2 V2 C3} $net]
        for {set row 0} {$row < $nb_cap::rows} {incr row} {
            nb_cap_place $cell ${prefix}_[dict get $count $net] \
                [nb_cap_column_x $column] [nb_cap_row_y $row] [nb_cap_turned $column]
            dict incr count $net
        }
    }

    # bottom plates
    nb_cap_paint metal3 0 $bottom_plate $width $top_plate

    # top plate straps
    set half $nb_cap::strap_half_width
    for {set column 0} {$column < $nb_cap::columns} {incr column} {
        set offset [expr {[nb_cap_turned $column] ? $nb_cap::plate_offset : -$nb_cap::plate_offset}]
        set x [expr {[nb_cap_column_x $column] + $offset}]
        if {[lindex $nb_cap::column_nets $column] eq "V1"} {
            set y0 [expr {[nb_cap_row_y 0]}]
            set y1 [expr {$height - $nb_cap::bus_width}]
        } else {
            set y0 $nb_cap::bus_width
            set y1 [expr {[nb_cap_row_y $top_row]}]
        }
        nb_cap_paint metal4 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    }
    nb_cap_paint metal4 0 [expr {$height - $nb_cap::bus_width}] $width $height
    nb_cap_paint metal4 0 0 $width $nb_cap::bus_width

    # pins
    dict for {net pin} [nb_cap_pins] {
        nb_cap_label $net [lindex $pin 0] {*}[lindex $pin 1]
    }
    select clear
    return nb_cap_array
}
