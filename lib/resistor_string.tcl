# Series string of rppd units standing side by side, with end dummies and taps

namespace eval aitbias {

    # Metal1 over the contact row of the column at x and of the next one
    proc link_heads {x w pitch low} {
        set cover [rule M1.c1]
        paint metal1 [expr {$x + [rule Cnt.d] - $cover}] [expr {$low - $cover}] \
            [expr {$x + $pitch + $w - [rule Cnt.d] + $cover}] [expr {$low + [rule Cnt.a] + $cover}]
    }

    proc resistor_string {args} {
        set generator aitbias::resistor_string
        set options [options $generator {
            name <required> w <required> l <required> units <required>
            taps "" dummies 1 dummy_net VSS ends {A B}
        } $args]
        dict with options {}

        # PARAMETERS
        check_name $generator $name
        check_min $generator w $w Rppd.a
        check_min $generator l $l Rppd.e
        check_count $generator units $units
        check_count $generator dummies $dummies 0
        if {[catch {llength $ends} size] || $size != 2} {
            fail $generator "ends = '$ends' must name two nets, the first and the last end"
        }
        if {[catch {llength $taps} size] || $size % 2} {
            fail $generator "taps = '$taps' must be pairs of a unit count and a net"
        }
        set nets [list {*}$ends]
        foreach net $ends {
            check_net $generator ends $net
        }
        set tap_counts {}
        foreach {count net} $taps {
            if {![string is integer -strict $count]} {
                fail $generator "taps: '$count' is not a whole number of units"
            }
            if {$count < 1 || $count > $units - 1} {
                fail $generator "taps: $count is outside the string of $units (a tap sits between two units)"
            }
            if {$count in $tap_counts} {
                fail $generator "taps: $count is tapped twice"
            }
            check_net $generator "taps $count" $net
            lappend tap_counts $count
            lappend nets $net
        }
        if {$dummies > 0} {
            check_net $generator dummy_net $dummy_net
            lappend nets $dummy_net
        }
        foreach net $nets {
            if {[llength [lsearch -all -exact $nets $net]] > 1} {
                fail $generator "net $net is given to more than one terminal"
            }
        }

        # GEOMETRY
        # Every unit is a column of poly: a head, the body, a head. The
        # contact row sits exactly Rppd.c past the body, so a head is one
        # contact long past that, plus the poly enclosure.
        set margin [rule Rppd.b]
        set head [expr {[rule Rppd.c] + [rule Cnt.a] + [rule Cnt.d]}]
        # Units stand Sal.c + Sal.d apart: a body's SalBlock reaches Sal.c
        # to the side and must keep Sal.d from the next unit's head
        set gap [expr {[rule Sal.c] + [rule Sal.d]}]
        set pitch [expr {$w + $gap}]
        set columns [expr {$units + 2 * $dummies}]
        set width [expr {2 * $margin + ($columns - 1) * $pitch + $w}]
        set height [expr {2 * $margin + 2 * $head + $l}]
        set body_bottom [expr {$margin + $head}]
        set body_top [expr {$body_bottom + $l}]
        set contact_low [expr {$margin + [rule Cnt.d]}]
        set contact_high [expr {$body_top + [rule Rppd.c]}]
        set row(bottom) [snap [expr {$contact_low + [rule Cnt.a] / 2.0}]]
        set row(top) [snap [expr {$contact_high + [rule Cnt.a] / 2.0}]]
        set cover [rule M1.c1]

        set left {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend left [expr {$margin + $column * $pitch}]
        }

        # Unit k (from 1) runs up when odd and down when even, so links
        # alternate top and bottom and the string ends where k = units ends
        set terminals [dict create]
        set links {}
        for {set unit 1} {$unit <= $units} {incr unit} {
            set column [expr {$dummies + $unit - 1}]
            set x [lindex $left $column]
            if {$unit == 1} {
                dict set terminals [lindex $ends 0] [list [snap [expr {$x + $w / 2.0}]] $row(bottom)]
            }
            set side [expr {$unit % 2 ? "top" : "bottom"}]
            if {$unit == $units} {
                dict set terminals [lindex $ends 1] [list [snap [expr {$x + $w / 2.0}]] $row($side)]
            } else {
                lappend links [list $column $side]
                set index [lsearch -exact $tap_counts $unit]
                if {$index >= 0} {
                    dict set terminals [lindex $taps [expr {2 * $index + 1}]] \
                        [list [snap [expr {$x + $w + $gap / 2.0}]] $row($side)]
                }
            }
        }

        # PAINT
        # Square contacts only (bar 0), since Magic's bar contacts miss CntB.h1
        new_cell $name
        foreach x $left {
            paint poly $x $margin [expr {$x + $w}] $body_bottom
            paint pres $x $body_bottom [expr {$x + $w}] $body_top
            paint poly $x $body_top [expr {$x + $w}] [expr {$body_top + $head}]
            foreach low [list $contact_low $contact_high] {
                paint polycont [expr {$x + [rule Cnt.d]}] $low \
                    [expr {$x + $w - [rule Cnt.d]}] [expr {$low + [rule Cnt.a]}]
                paint metal1 [expr {$x + [rule Cnt.d] - $cover}] [expr {$low - $cover}] \
                    [expr {$x + $w - [rule Cnt.d] + $cover}] [expr {$low + [rule Cnt.a] + $cover}]
            }
        }

        set contact(bottom) $contact_low
        set contact(top) $contact_high
        foreach link $links {
            lassign $link column side
            link_heads [lindex $left $column] $w $pitch $contact($side)
        }

        # Dummies: a strap joins both heads of each, neighbours on one side
        # are linked at both heads, and each side gets one landing at mid height
        set sides {}
        if {$dummies > 0} {
            lappend sides [list 0 [expr {$dummies - 1}] 0]
            lappend sides [list [expr {$columns - $dummies}] [expr {$columns - 1}] [expr {$columns - 1}]]
        }
        set strap 0.30
        set middle [snap [expr {$height / 2.0}]]
        set dummy_terminals {}
        foreach side $sides {
            lassign $side first last outer
            for {set column $first} {$column <= $last} {incr column} {
                set x [lindex $left $column]
                set centre [snap [expr {$x + $w / 2.0}]]
                paint metal1 [expr {$centre - $strap / 2}] [expr {$contact_low - $cover}] \
                    [expr {$centre + $strap / 2}] [expr {$contact_high + [rule Cnt.a] + $cover}]
                if {$column < $last} {
                    link_heads $x $w $pitch $contact_low
                    link_heads $x $w $pitch $contact_high
                }
            }
            lappend dummy_terminals [list [snap [expr {[lindex $left $outer] + $w / 2.0}]] $middle]
        }

        # Landings stand along the units, since the heads of neighbours are
        # only a pitch apart
        foreach point [list {*}[dict values $terminals] {*}$dummy_terminals] {
            route::via {*}$point metal1 metal2 y
        }
        save_cell $name

        # EXTBlock over the poly by Rppd.d must stay EXTB.c from a ring's
        # pSD, which reaches pSD.c1 past the ring's Activ
        set clearance [expr {[rule Rppd.d] + [rule EXTB.c] + [rule pSD.c1]}]
        return [dict create cell $name width [snap $width] height [snap $height] \
            terminals $terminals dummy_net $dummy_net dummy_terminals $dummy_terminals \
            pitch [snap $pitch] \
            bodies [list [snap $margin] [snap $margin] [snap [expr {$width - $margin}]] [snap [expr {$height - $margin}]]] \
            ring_clearance [snap $clearance]]
    }
}
