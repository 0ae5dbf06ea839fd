namespace eval geometry {
    variable origin {0 0}
}

proc geometry::um {value} {
    return "[format %.3f $value]um"
}

# a rectangle in um from the current origin
proc geometry::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin ox oy
    box values [um [expr {min($x1, $x2) + $ox}]] [um [expr {min($y1, $y2) + $oy}]] \
        [um [expr {max($x1, $x2) + $ox}]] [um [expr {max($y1, $y2) + $oy}]]
    paint $layer
}

proc geometry::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc geometry::via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# two rectangles closer than space
proc geometry::near {first second space} {
    lassign $first x1 y1 x2 y2
    lassign $second a1 b1 a2 b2
    return [expr {$x1 < $a2 + $space && $a1 < $x2 + $space && $y1 < $b2 + $space && $b1 < $y2 + $space}]
}

namespace eval geometry {
    namespace export um rect via1 via2 near
}
