# A row of gate fingers with shared diffusion, one device letter a finger

namespace eval aitbias {

    variable track_pitch 0.60
    variable track_width 0.30

    proc check_net {generator name value} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            fail $generator "$name = '$value' is not a net name"
        }
    }

    # Orientation of every real finger, so that neighbours share a strip of
    # one net wherever they can; the fewest diffusion breaks win
    proc orient_fingers {real terminals} {
        set first [lindex $real 0]
        set cost($first,0) 0
        set cost($first,1) 0
        set previous $first
        foreach finger [lrange $real 1 end] {
            foreach side {0 1} {
                set left [lindex [dict get $terminals $finger] $side 0]
                set best ""
                foreach before {0 1} {
                    set right [lindex [dict get $terminals $previous] $before 1]
                    set total [expr {$cost($previous,$before) + ($right ne $left)}]
                    if {$best eq "" || $total < $best} {
                        set best $total
                        set from($finger,$side) $before
                    }
                }
                set cost($finger,$side) $best
            }
            set previous $finger
        }

        set side [expr {$cost($previous,1) < $cost($previous,0)}]
        set orientation [dict create]
        foreach finger [lreverse $real] {
            dict set orientation $finger $side
            if {$finger != $first} {
                set side $from($finger,$side)
            }
        }
        return $orientation
    }

    proc mos_row {args} {
        variable track_pitch
        variable track_width
        set generator aitbias::mos_row
        set options [options $generator {
            name <required> type <required> w <required> l <required>
            pattern <required> nets <required>
        } $args]
        dict with options {}

        # PARAMETERS
        check_name $generator $name
        check_type $generator $type
        check_min $generator w $w Act.a
        set contacted [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
        check_min $generator w $w Cnt.c $contacted
        check_min $generator l $l [expr {$type eq "nmos" ? "Gat.a1" : "Gat.a2"}]
        if {![regexp {^[A-Z]+$} $pattern]} {
            fail $generator "pattern = '$pattern' must be capital letters, one a finger (D for a dummy)"
        }
        if {[catch {dict size $nets}]} {
            fail $generator "nets = '$nets' must be a dict of letter {d NET g NET s NET}"
        }
        dict for {letter terminals} $nets {
            if {$letter eq "D" || ![regexp {^[A-Z]$} $letter]} {
                fail $generator "nets: '$letter' is not a device letter (A to Z, D is the dummy)"
            }
            if {[catch {lsort [dict keys $terminals]} keys] || $keys ne {d g s}} {
                fail $generator "nets: device $letter needs exactly d, g and s"
            }
            dict for {terminal net} $terminals {
                check_net $generator "nets $letter $terminal" $net
            }
        }
        set letters [split $pattern ""]
        set real {}
        foreach letter $letters index [lsearch -all $letters *] {
            if {$letter eq "D"} {
                continue
            }
            if {![dict exists $nets $letter]} {
                fail $generator "pattern = '$pattern': letter $letter has no entry in nets"
            }
            lappend real $index
        }
        if {![llength $real]} {
            fail $generator "pattern = '$pattern' has no device, only dummies"
        }

        # NETS OF EVERY STRIP
        set terminals [dict create]
        foreach index $real {
            set device [dict get $nets [lindex $letters $index]]
            set source [dict get $device s]
            set drain [dict get $device d]
            dict set terminals $index [list [list $source $drain] [list $drain $source]]
        }
        set orientation [orient_fingers $real $terminals]
        set fingers {}
        foreach letter $letters index [lsearch -all $letters *] {
            if {$letter ne "D"} {
                set side [dict get $orientation $index]
                lassign [lindex [dict get $terminals $index] $side] left right
                set gate [dict get $nets $letter g]
            } else {
                if {$index > 0} {
                    set left [dict get [lindex $fingers end] right]
                } else {
                    set next [lindex $real 0]
                    set left [lindex [dict get $terminals $next] [dict get $orientation $next] 0]
                }
                set right $left
                set gate $left
            }
            lappend fingers [dict create letter $letter left $left right $right gate $gate]
        }

        # GEOMETRY, ACTIV FROM y = 0
        set enclosure [rule Cnt.c]
        set cut [rule Cnt.a]
        set to_gate [rule Cnt.f]
        set end_strip [expr {$enclosure + $cut + $to_gate}]
        set inner_strip [expr {2 * $to_gate + $cut}]
        set pad_gap 0.25
        set pad_height 0.30
        set pad_width [expr {max($l, 0.30)}]

        set x 0.0
        set segment_start 0.0
        set segments {}
        set strips [list [list [expr {$x + $enclosure}] [dict get [lindex $fingers 0] left]]]
        set x $end_strip
        set gates {}
        set count [llength $fingers]
        for {set index 0} {$index < $count} {incr index} {
            set finger [lindex $fingers $index]
            lappend gates [list $x [dict get $finger gate] [dict get $finger letter]]
            set x [expr {$x + $l}]
            set right [dict get $finger right]
            lappend strips [list [expr {$x + $to_gate}] $right]
            if {$index == $count - 1} {
                set x [expr {$x + $end_strip}]
                lappend segments [list $segment_start $x]
            } elseif {$right ne [dict get [lindex $fingers $index+1] left]} {
                set x [expr {$x + $end_strip}]
                lappend segments [list $segment_start $x]
                set x [expr {$x + [rule Act.b]}]
                set segment_start $x
                lappend strips [list [expr {$x + $enclosure}] [dict get [lindex $fingers $index+1] left]]
                set x [expr {$x + $end_strip}]
            } else {
                set x [expr {$x + $inner_strip}]
            }
        }
        set row_length $x

        set strip_nets {}
        foreach strip $strips {
            if {[lindex $strip 1] ni $strip_nets} {
                lappend strip_nets [lindex $strip 1]
            }
        }
        set gate_nets {}
        foreach gate $gates {
            if {[lindex $gate 1] ni $gate_nets} {
                lappend gate_nets [lindex $gate 1]
            }
        }

        set well [expr {$type eq "pmos" ? [rule NW.c] : 0.0}]
        set x0 $well
        set y0 [expr {$track_pitch * [llength $strip_nets]}]
        set first_below [expr {$y0 - 0.45}]
        set first_above [expr {$y0 + $w + $pad_gap + $pad_height + 0.40}]
        set width [expr {$row_length + 2 * $well}]
        set height [expr {$first_above + $track_pitch * ([llength $gate_nets] - 1) + $track_width / 2}]

        set tracks {}
        foreach net $strip_nets index [lsearch -all $strip_nets *] {
            set y [expr {$first_below - $track_pitch * $index}]
            set track_y(strip,$net) $y
            lappend tracks [dict create net $net side below y [snap $y] x1 0.000 x2 [snap $width]]
        }
        foreach net $gate_nets index [lsearch -all $gate_nets *] {
            set y [expr {$first_above + $track_pitch * $index}]
            set track_y(gate,$net) $y
            lappend tracks [dict create net $net side above y [snap $y] x1 0.000 x2 [snap $width]]
        }

        # PAINT
        new_cell $name
        set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
        set contact [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
        set via_cut [expr {[rule V1.a] + 2 * [rule Mn.c]}]
        set via_pad_x [expr {$via_cut + 2 * [rule Mn.c]}]
        set via_pad_y [expr {[rule V1.a] + 2 * [rule V1.c1]}]

        foreach segment $segments {
            lassign $segment start end
            paint $diffusion [expr {$x0 + $start}] $y0 [expr {$x0 + $end}] [expr {$y0 + $w}]
        }
        if {$type eq "pmos"} {
            paint nwell 0 [expr {$y0 - $well}] $width [expr {$y0 + $w + $well}]
        }

        foreach gate $gates {
            lassign $gate gx net
            set gx [expr {$x0 + $gx}]
            set center [expr {$gx + $l / 2.0}]
            set pad_bottom [expr {$y0 + $w + $pad_gap}]
            set pad_top [expr {$pad_bottom + $pad_height}]
            paint poly $gx [expr {$y0 - [rule Gat.c]}] [expr {$gx + $l}] $pad_bottom
            paint poly [expr {$center - $pad_width / 2}] $pad_bottom [expr {$center + $pad_width / 2}] $pad_top
            paint metal1 [expr {$center - 0.15}] $pad_bottom [expr {$center + 0.15}] \
                [expr {$track_y(gate,$net) + $via_pad_y / 2}]
            paint polycont [expr {$center - $cut / 2}] [expr {$pad_bottom + 0.07}] \
                [expr {$center + $cut / 2}] [expr {$pad_bottom + 0.07 + $cut}]
            paint via1 [expr {$center - $via_cut / 2}] [expr {$track_y(gate,$net) - $via_cut / 2}] \
                [expr {$center + $via_cut / 2}] [expr {$track_y(gate,$net) + $via_cut / 2}]
        }

        foreach strip $strips {
            lassign $strip cx net
            set cx [expr {$x0 + $cx}]
            set center [expr {$cx + $cut / 2}]
            set ty $track_y(strip,$net)
            paint metal1 $cx [expr {$ty - $via_pad_y / 2}] [expr {$cx + $cut}] [expr {$y0 + $w - $enclosure + [rule M1.c1]}]
            paint metal1 [expr {$center - $via_pad_x / 2}] [expr {$ty - $via_pad_y / 2}] \
                [expr {$center + $via_pad_x / 2}] [expr {$ty + $via_pad_y / 2}]
            paint $contact $cx [expr {$y0 + $enclosure}] [expr {$cx + $cut}] [expr {$y0 + $w - $enclosure}]
            paint via1 [expr {$center - $via_cut / 2}] [expr {$ty - $via_cut / 2}] \
                [expr {$center + $via_cut / 2}] [expr {$ty + $via_cut / 2}]
        }

        foreach track $tracks {
            set y [dict get $track y]
            paint metal2 0 [expr {$y - $track_width / 2}] $width [expr {$y + $track_width / 2}]
        }
        save_cell $name

        set device_box [list 0.000 [snap [expr {$y0 - max($well, [rule Gat.c])}]] [snap $width] \
            [snap [expr {$y0 + $w + $pad_gap + $pad_height}]]]
        return [dict create cell $name width [snap $width] height [snap $height] \
            tracks $tracks fingers $fingers active $device_box]
    }
}
