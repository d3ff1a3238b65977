# Straps, via stacks and pin labels, painted into the edit cell

namespace eval aitbias::route {
    namespace path ::aitbias

    variable metals {metal1 metal2 metal3}
    variable vias {via1 via2}
    variable minimum_width {metal1 M1.a metal2 Mn.a metal3 Mn.a}
    variable pins [dict create]

    proc check_metal {generator layer} {
        variable metals
        if {$layer ni $metals} {
            fail $generator "layer = '$layer' must be one of [join $metals {, }]"
        }
    }

    proc check_point {generator name point} {
        if {[llength $point] != 2} {
            fail $generator "$name = '$point' must be a point {x y}"
        }
        foreach value $point {
            check_grid $generator $name $value
        }
    }

    # A Manhattan strap through POINTS; each segment runs WIDTH wide and ends
    # half a width past its points, so corners close
    proc strap {layer width points} {
        variable minimum_width
        set generator aitbias::route::strap
        check_metal $generator $layer
        check_min $generator width $width [dict get $minimum_width $layer]
        if {[llength $points] < 2} {
            fail $generator "points = '$points' needs two points at least"
        }
        foreach point $points {
            check_point $generator points $point
        }
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            lassign $from x1 y1
            lassign $to x2 y2
            if {$x1 != $x2 && $y1 != $y2} {
                fail $generator "points: segment $from to $to is not horizontal or vertical"
            }
        }

        set half [expr {$width / 2.0}]
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            lassign $from x1 y1
            lassign $to x2 y2
            paint $layer \
                [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        }
    }

    # Via stack at (x, y) from metal FROM up to metal TO, two cuts side by
    # side along ALONG (x or y) on every level
    proc via {x y from to {along x}} {
        variable metals
        variable vias
        set generator aitbias::route::via
        check_point $generator point [list $x $y]
        check_metal $generator $from
        check_metal $generator $to
        if {$along ni {x y}} {
            fail $generator "along = '$along' must be x or y"
        }
        set low [lsearch $metals $from]
        set high [lsearch $metals $to]
        if {$high <= $low} {
            fail $generator "from = $from must lie below to = $to"
        }

        set long $::aitbias::pair_length
        set short [expr {[rule V1.a] + 2 * [rule Mn.c]}]
        set pad_long $::aitbias::pair_pad
        set pad_short $::aitbias::track_width
        if {$along eq "x"} {
            set cut [list [expr {$long / 2}] [expr {$short / 2}]]
            set pad [list [expr {$pad_long / 2}] [expr {$pad_short / 2}]]
        } else {
            set cut [list [expr {$short / 2}] [expr {$long / 2}]]
            set pad [list [expr {$pad_short / 2}] [expr {$pad_long / 2}]]
        }
        lassign $cut cx cy
        lassign $pad px py
        for {set level $low} {$level <= $high} {incr level} {
            paint [lindex $metals $level] [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        }
        for {set level $low} {$level < $high} {incr level} {
            paint [lindex $vias $level] [expr {$x - $cx}] [expr {$y - $cy}] [expr {$x + $cx}] [expr {$y + $cy}]
        }
    }

    # Port label NAME on LAYER at (x, y); the metal must already be there
    proc pin {name x y {layer metal2}} {
        set generator aitbias::route::pin
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail $generator "name = '$name' is not a net name"
        }
        check_point $generator point [list $x $y]
        check_metal $generator $layer
        magic::box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
            [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
        magic::label $name c $layer
        magic::port make
        variable pins
        dict lappend pins [magic::cellname list self] [list $name [snap $x] [snap $y] $layer]
    }

    # Pins labelled in CELL since it was last started, each {net x y layer}
    proc pins {cell} {
        variable pins
        if {![dict exists $pins $cell]} {
            return {}
        }
        return [dict get $pins $cell]
    }
}
