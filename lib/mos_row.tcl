# A row of gate fingers with shared diffusion, one device letter a finger

namespace eval aitbias {

    variable track_pitch 0.60
    variable track_width 0.30
    # A strip track over the diffusion lies this far under its top edge, so
    # that its pad keeps a Metal1 space from the gate risers above
    variable strip_top_gap 0.15

    # Every strip and gate lands on its track with two Via1 cuts side by
    # side. Their Metal1 pad clears a neighbour's riser only from this gate
    # length up, and a strip across a diffusion break only with this gap.
    variable pair_length 0.61
    variable pair_pad 0.70
    variable shortest_gate 0.30
    variable break_gap 0.31

    proc check_net {generator name value} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            fail $generator "$name = '$value' is not a net name"
        }
    }

    # Length-of-diffusion stress figure of a finger whose gate edges lie SA
    # and SB from the ends of its diffusion, in 1/um
    proc stress {sa sb l} {
        return [expr {1.0 / ($sa + $l / 2.0) + 1.0 / ($sb + $l / 2.0)}]
    }

    # Orientation of every real finger, so that neighbours share a strip of
    # one net wherever they can. The fewest diffusion breaks win, then the
    # fewest drains at island ends, so that a unit reads source, drain,
    # source. FREE holds the fingers that follow a break the pattern asks for.
    proc orient_fingers {real terminals drains free} {
        set first [lindex $real 0]
        foreach side {0 1} {
            set left [lindex [dict get $terminals $first] $side 0]
            set cost($first,$side) [expr {$left eq [dict get $drains $first]}]
        }
        set previous $first
        foreach finger [lrange $real 1 end] {
            set drain [dict get $drains $finger]
            set drain_before [dict get $drains $previous]
            foreach side {0 1} {
                set left [lindex [dict get $terminals $finger] $side 0]
                set best ""
                foreach before {0 1} {
                    set right [lindex [dict get $terminals $previous] $before 1]
                    set step 0
                    if {$finger in $free || $right ne $left} {
                        set step [expr {($right eq $drain_before) + ($left eq $drain)}]
                        if {$finger ni $free} {
                            incr step 1000
                        }
                    }
                    set total [expr {$cost($previous,$before) + $step}]
                    if {$best eq "" || $total < $best} {
                        set best $total
                        set from($finger,$side) $before
                    }
                }
                set cost($finger,$side) $best
            }
            set previous $finger
        }

        set drain [dict get $drains $previous]
        foreach side {0 1} {
            set end($side) [expr {$cost($previous,$side) \
                + ([lindex [dict get $terminals $previous] $side 1] eq $drain)}]
        }
        set side [expr {$end(1) < $end(0)}]
        set orientation [dict create]
        foreach finger [lreverse $real] {
            dict set orientation $finger $side
            if {$finger != $first} {
                set side $from($finger,$side)
            }
        }
        return $orientation
    }

    proc dummy_finger {net length} {
        return [dict create letter D left $net right $net gate $net length $length]
    }

    # PLANNING STEPS

    proc check_mos_row {generator options} {
        variable shortest_gate
        dict with options {}
        check_name $generator $name
        check_type $generator $type
        check_min $generator w $w Act.a
        set contacted [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
        check_min $generator w $w Cnt.c $contacted
        set gate_rule [expr {$type eq "nmos" ? "Gat.a1" : "Gat.a2"}]
        check_min $generator l $l $gate_rule
        if {$l < $shortest_gate - 1e-9} {
            fail $generator "l = $l is under [format %g $shortest_gate] um, the shortest gate that lands on its track with two cuts"
        }
        check_min $generator dummy_l $dummy_l $gate_rule
        if {$dummy_l < $shortest_gate - 1e-9} {
            fail $generator "dummy_l = $dummy_l is under [format %g $shortest_gate] um, the shortest gate that lands on its track with two cuts"
        }
        check_count $generator dummies $dummies 0
        check_min $generator well $well NW.c
        if {$strip_tracks ni {below over}} {
            fail $generator "strip_tracks = '$strip_tracks' must be below or over"
        }
        if {![regexp {^[A-Z|]+$} $pattern]} {
            fail $generator "pattern = '$pattern' must be capital letters, one a finger (D for a dummy), and | for a diffusion break"
        }
        if {[regexp {^\||\|$|\|\|} $pattern]} {
            fail $generator "pattern = '$pattern': a break | must sit between two fingers"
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
    }

    # Letters of the pattern without its breaks, the finger count before
    # each break, and the indices of the real fingers
    proc pattern_fingers {generator pattern nets} {
        set letters {}
        set forced {}
        foreach character [split $pattern ""] {
            if {$character eq "|"} {
                lappend forced [llength $letters]
            } else {
                lappend letters $character
            }
        }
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
        return [list $letters $forced $real]
    }

    # Left and right strip nets of every real finger, once oriented
    proc strip_sides {letters forced real nets} {
        set terminals [dict create]
        set drains [dict create]
        foreach index $real {
            set device [dict get $nets [lindex $letters $index]]
            set source [dict get $device s]
            set drain [dict get $device d]
            dict set terminals $index [list [list $source $drain] [list $drain $source]]
            dict set drains $index [expr {$drain ne $source ? $drain : ""}]
        }

        # A break the pattern asks for frees the next real finger, unless a
        # real finger stands between
        set free {}
        foreach position $forced {
            foreach index $real {
                if {$index >= $position} {
                    lappend free $index
                    break
                }
            }
        }
        set orientation [orient_fingers $real $terminals $drains $free]
        set sides [dict create]
        foreach index $real {
            dict set sides $index [lindex [dict get $terminals $index] [dict get $orientation $index]]
        }
        return $sides
    }

    # Runs of dummies take the strip beside them; a run between two strips
    # of different nets is split by a break. Returns the fingers and the
    # finger count before each break.
    proc place_dummies {letters forced real sides nets l dummy_l} {
        set fingers {}
        set breaks {}
        set count [llength $letters]
        set index 0
        while {$index < $count} {
            set letter [lindex $letters $index]
            if {$letter ne "D"} {
                lassign [dict get $sides $index] left right
                lappend fingers [dict create letter $letter left $left right $right \
                    gate [dict get $nets $letter g] length $l]
                if {$index + 1 in $forced} {
                    lappend breaks [llength $fingers]
                }
                incr index
                continue
            }
            set end $index
            while {$end + 1 < $count && [lindex $letters $end+1] eq "D" && $end + 1 ni $forced} {
                incr end
            }
            set before ""
            if {$index > 0 && $index ni $forced && [lindex $letters $index-1] ne "D"} {
                set before [lindex [dict get $sides [expr {$index - 1}]] 1]
            }
            set after ""
            if {$end + 1 < $count && $end + 1 ni $forced} {
                set after [lindex [dict get $sides [expr {$end + 1}]] 0]
            }
            if {$before eq "" && $after eq ""} {
                # Dummies between two breaks: the nearest real finger's strip
                set nearest [lindex $real 0]
                foreach candidate $real {
                    if {abs($candidate - $index) < abs($nearest - $index)} {
                        set nearest $candidate
                    }
                }
                set before [lindex [dict get $sides $nearest] [expr {$nearest < $index}]]
            }
            set run [expr {$end - $index + 1}]
            if {$before eq "" || $before eq $after} {
                set split 0
                set before $after
            } elseif {$after eq ""} {
                set split $run
            } else {
                set split [expr {($run + 1) / 2}]
            }
            for {set position 0} {$position < $run} {incr position} {
                if {$position == $split && $split > 0} {
                    lappend breaks [llength $fingers]
                }
                lappend fingers [dummy_finger [expr {$position < $split ? $before : $after}] $dummy_l]
            }
            if {$end + 1 in $forced} {
                lappend breaks [llength $fingers]
            }
            set index [expr {$end + 1}]
        }
        return [list $fingers $breaks]
    }

    # A break falls wherever two neighbours disagree on their strip. Every
    # island gets at least one dummy at each inner end and DUMMIES at the
    # ends of the row.
    proc pad_islands {fingers breaks dummies dummy_l} {
        set islands {}
        set island {}
        foreach finger $fingers position [lsearch -all $fingers *] {
            if {[llength $island] && ($position in $breaks \
                    || [dict get [lindex $island end] right] ne [dict get $finger left])} {
                lappend islands $island
                set island {}
            }
            lappend island $finger
        }
        lappend islands $island
        set last [expr {[llength $islands] - 1}]
        set padded {}
        foreach island $islands number [lsearch -all $islands *] {
            set need_left [expr {$number == 0 ? $dummies : 1}]
            set need_right [expr {$number == $last ? $dummies : 1}]
            set leading 0
            while {$leading < [llength $island] && [dict get [lindex $island $leading] letter] eq "D"} {
                incr leading
            }
            set trailing 0
            while {$trailing < [llength $island] && [dict get [lindex $island end-$trailing] letter] eq "D"} {
                incr trailing
            }
            set net [dict get [lindex $island 0] left]
            for {} {$leading < $need_left} {incr leading} {
                set island [linsert $island 0 [dummy_finger $net $dummy_l]]
            }
            set net [dict get [lindex $island end] right]
            for {} {$trailing < $need_right} {incr trailing} {
                lappend island [dummy_finger $net $dummy_l]
            }
            lappend padded $island
        }
        return $padded
    }

    # Strips and gates along the row, with its Activ from x = 0. A strip is
    # {x net}, a gate {x net letter length left_strip right_strip} and a
    # segment, one an island, {start end first_gate gate_after}.
    proc lay_out_islands {islands} {
        variable break_gap
        set enclosure [rule Cnt.c]
        set cut [rule Cnt.a]
        set to_gate [rule Cnt.f]
        set end_strip [expr {$enclosure + $cut + $to_gate}]
        set inner_strip [expr {2 * $to_gate + $cut}]

        set x 0.0
        set segments {}
        set strips {}
        set gates {}
        set fingers {}
        foreach island $islands {
            if {[llength $segments]} {
                set x [expr {$x + $break_gap}]
            }
            set start $x
            lappend strips [list [expr {$x + $enclosure}] [dict get [lindex $island 0] left]]
            set x [expr {$x + $end_strip}]
            set first_gate [llength $gates]
            foreach finger $island position [lsearch -all $island *] {
                set length [dict get $finger length]
                set left_strip [expr {[llength $strips] - 1}]
                lappend gates [list $x [dict get $finger gate] [dict get $finger letter] $length \
                    $left_strip [expr {$left_strip + 1}]]
                lappend fingers $finger
                set x [expr {$x + $length}]
                lappend strips [list [expr {$x + $to_gate}] [dict get $finger right]]
                set x [expr {$x + ($position == [llength $island] - 1 ? $end_strip : $inner_strip)}]
            }
            lappend segments [list $start $x $first_gate [llength $gates]]
        }
        return [list $segments $strips $gates $fingers $x]
    }

    # A dummy's gate is tied to the strip on its side away from the devices
    # by a Metal1 bar at the pad, across its neighbour dummies; one with
    # devices on both sides takes a track like a device's gate. Returns the
    # ties, the bars and the strips raised to the pad.
    proc tie_dummies {segments gates strips} {
        set cut [rule Cnt.a]
        set ties [dict create]
        foreach segment $segments {
            lassign $segment - - first after
            for {set index $first} {$index < $after} {incr index} {
                if {[lindex $gates $index 2] ne "D"} {
                    continue
                }
                set before 0
                for {set other $first} {$other < $index} {incr other} {
                    incr before [expr {[lindex $gates $other 2] ne "D"}]
                }
                set beyond 0
                for {set other [expr {$index + 1}]} {$other < $after} {incr other} {
                    incr beyond [expr {[lindex $gates $other 2] ne "D"}]
                }
                if {$before && $beyond} {
                    continue
                }
                lassign [lrange [lindex $gates $index] 4 5] left_strip right_strip
                if {$before} {
                    dict set ties $index [list $right_strip [expr {$index - 1}] $left_strip]
                } else {
                    dict set ties $index [list $left_strip [expr {$index + 1}] $right_strip]
                }
            }
        }
        set bars {}
        set raised {}
        dict for {index tie} $ties {
            lassign $tie outer inner inner_side
            set gx [lindex $gates $index 0]
            set centre [expr {$gx + [lindex $gates $index 3] / 2.0}]
            set from [expr {[lindex $strips $outer 0] + $cut / 2}]
            set to $centre
            if {[dict exists $ties $inner]} {
                set to [expr {[lindex $strips $inner_side 0] + $cut / 2}]
                lappend raised $inner_side
            }
            lappend bars [list [expr {min($from, $to)}] [expr {max($from, $to)}]]
            lappend raised $outer
        }
        return [list $ties $bars $raised]
    }

    # Stress figure, gate centre and source side of every finger of each
    # device, and the outer edges of the real gates
    proc device_figures {segments gates fingers nets} {
        set real_left ""
        set figures [dict create]
        foreach segment $segments {
            lassign $segment start end first after
            for {set index $first} {$index < $after} {incr index} {
                lassign [lindex $gates $index] gx - letter length
                if {$letter eq "D"} {
                    continue
                }
                if {$real_left eq ""} {
                    set real_left $gx
                }
                set real_right [expr {$gx + $length}]
                set finger [lindex $fingers $index]
                set source [dict get $nets $letter s]
                set drain [dict get $nets $letter d]
                if {![dict exists $figures $letter]} {
                    dict set figures $letter [dict create stress {} centres {} source_left 0 source_right 0]
                }
                set figure [dict get $figures $letter]
                dict lappend figure stress [stress [expr {$gx - $start}] [expr {$end - $gx - $length}] $length]
                dict lappend figure centres [expr {$gx + $length / 2.0}]
                if {$source ne $drain && [dict get $finger left] eq $source} {
                    dict incr figure source_left
                } elseif {$source ne $drain} {
                    dict incr figure source_right
                }
                dict set figures $letter $figure
            }
        }
        return [list $real_left $real_right $figures]
    }

    # Pads of neighbours on one track closer than a Metal1 space are drawn
    # as one, so their cuts fall in one array. Returns the gap to the next
    # pad of each pad so joined; the pads in SKIPPED take no track.
    proc pad_bridges {positions nets {skipped {}}} {
        variable pair_pad
        set bridges [dict create]
        foreach position [lrange $positions 0 end-1] next [lrange $positions 1 end] \
                net [lrange $nets 0 end-1] next_net [lrange $nets 1 end] \
                index [lsearch -all [lrange $positions 1 end] *] {
            set gap [expr {$next - $position}]
            if {![dict exists $skipped $index] && ![dict exists $skipped [expr {$index + 1}]] \
                    && $net eq $next_net && $gap < $pair_pad + [rule M1.b]} {
                dict set bridges $index $gap
            }
        }
        return $bridges
    }

    # PLAN AND PAINT

    # Everything mos_row draws, in um, without touching any cell. Strips,
    # gates, segments and bars lie along the row's Activ from x = 0; X0 and
    # Y0 place that Activ in the cell. PATTERN is the pattern as drawn.
    proc mos_row_plan {args} {
        variable track_pitch
        variable track_width
        variable strip_top_gap
        variable pair_pad
        set generator aitbias::mos_row
        set options [options $generator {
            name <required> type <required> w <required> l <required>
            pattern <required> nets <required> dummies 1 dummy_l "" well 3.0
            strip_tracks below
        } $args]
        if {[dict get $options dummy_l] eq ""} {
            dict set options dummy_l [dict get $options l]
        }
        check_mos_row $generator $options
        dict with options {}

        # FINGERS AND ISLANDS
        lassign [pattern_fingers $generator $pattern $nets] letters forced real
        set sides [strip_sides $letters $forced $real $nets]
        lassign [place_dummies $letters $forced $real $sides $nets $l $dummy_l] placed breaks
        set islands [pad_islands $placed $breaks $dummies $dummy_l]

        # STRIPS, GATES AND FIGURES
        lassign [lay_out_islands $islands] segments strips gates fingers row_length
        lassign [tie_dummies $segments $gates $strips] ties bars raised
        lassign [device_figures $segments $gates $fingers $nets] real_left real_right figures

        # MARGINS
        # Strip pads reach past the Activ; a PMOS row keeps WELL of NWell
        # beyond its outer real gates and its channel, the same on both sides
        set enclosure [rule Cnt.c]
        set cut [rule Cnt.a]
        set overhang [expr {$pair_pad / 2 - $cut / 2 - $enclosure}]
        set left_edge [expr {-$overhang}]
        set right_edge [expr {$row_length + $overhang}]
        set well_y 0.0
        if {$type eq "pmos"} {
            set margin [expr {max($well, $real_left + [rule NW.c], \
                $row_length - $real_right + [rule NW.c])}]
            set left_edge [expr {min($left_edge, $real_left - $margin)}]
            set right_edge [expr {max($right_edge, $real_right + $margin)}]
            set well_y $well
        }
        set x0 [expr {-$left_edge}]
        set width [expr {$right_edge - $left_edge}]

        # TRACKS
        # Strip nets run below the row, or over its diffusion from the top
        # down and on below it where the diffusion is too narrow for them
        # all; gate nets run above, and a tied dummy gate takes no track
        set strip_nets {}
        foreach strip $strips {
            if {[lindex $strip 1] ni $strip_nets} {
                lappend strip_nets [lindex $strip 1]
            }
        }
        set gate_nets {}
        foreach gate $gates index [lsearch -all $gates *] {
            if {![dict exists $ties $index] && [lindex $gate 1] ni $gate_nets} {
                lappend gate_nets [lindex $gate 1]
            }
        }

        set pad_gap 0.25
        set pad_height 0.30
        if {$strip_tracks eq "over"} {
            set y0 [expr {max($track_pitch * ([llength $strip_nets] - 1) + $track_width - $w \
                + $strip_top_gap, $well_y)}]
            set first_below [expr {$y0 + $w - $strip_top_gap}]
        } else {
            set y0 [expr {max($track_pitch * [llength $strip_nets], $well_y)}]
            set first_below [expr {$y0 - 0.45}]
        }
        set first_above [expr {$y0 + $w + $pad_gap + $pad_height + 0.40}]
        set top_track [expr {$first_above + $track_pitch * ([llength $gate_nets] - 1)}]
        set height [expr {max($top_track + $track_width / 2, $y0 + $w + $well_y)}]

        set tracks {}
        set track_y [dict create]
        foreach net $strip_nets index [lsearch -all $strip_nets *] {
            set y [expr {$first_below - $track_pitch * $index}]
            dict set track_y strip $net $y
            lappend tracks [dict create net $net side [expr {$strip_tracks eq "over" ? "over" : "below"}] \
                y [snap $y] x1 0.000 x2 [snap $width]]
        }
        foreach net $gate_nets index [lsearch -all $gate_nets *] {
            set y [expr {$first_above + $track_pitch * $index}]
            dict set track_y gate $net $y
            lappend tracks [dict create net $net side above y [snap $y] x1 0.000 x2 [snap $width]]
        }

        # PADS
        set pad_bottom [expr {$y0 + $w + $pad_gap}]
        set pad_top [expr {$pad_bottom + $pad_height}]
        set pad_y [expr {[rule V1.a] + 2 * [rule V1.c1]}]
        set centres [lmap gate $gates {expr {[lindex $gate 0] + [lindex $gate 3] / 2.0}}]
        set gate_bridges [pad_bridges $centres [lmap gate $gates {lindex $gate 1}] $ties]
        set strip_bridges [pad_bridges [lmap strip $strips {lindex $strip 0}] \
            [lmap strip $strips {lindex $strip 1}]]

        # EXTENTS IN THE CELL
        set active [list $x0 $y0 [expr {$x0 + $row_length}] [expr {$y0 + $w}]]
        set lowest [expr {min($first_below - $track_pitch * ([llength $strip_nets] - 1) - $pad_y / 2, \
            $y0 + [rule Cnt.c] - [rule M1.c1])}]
        set metal1 [list [expr {$x0 - $overhang}] $lowest \
            [expr {$x0 + $row_length + $overhang}] [expr {$top_track + $pad_y / 2}]]
        set nwell {}
        if {$type eq "pmos"} {
            set nwell [list [expr {$x0 + $real_left - $margin}] [expr {$y0 - $well}] \
                [expr {$x0 + $real_right + $margin}] [expr {$y0 + $w + $well}]]
        }
        set drawn ""
        foreach island $islands {
            if {$drawn ne ""} {
                append drawn |
            }
            foreach finger $island {
                append drawn [dict get $finger letter]
            }
        }
        set inner_strip [expr {2 * [rule Cnt.f] + $cut}]

        return [dict create name $name type $type w $w l $l \
            islands $islands fingers $fingers pattern $drawn pitch [expr {$l + $inner_strip}] \
            segments $segments strips $strips gates $gates ties $ties bars $bars raised $raised \
            figures $figures x0 $x0 y0 $y0 width $width height $height \
            tracks $tracks track_y $track_y pad_bottom $pad_bottom pad_top $pad_top pad_y $pad_y \
            gate_bridges $gate_bridges strip_bridges $strip_bridges \
            active $active metal1 $metal1 nwell $nwell]
    }

    # Draw a plan of mos_row_plan as its own cell and save it
    proc mos_row_paint {plan} {
        variable track_width
        variable pair_length
        variable pair_pad
        dict with plan {}
        new_cell $name
        set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
        set contact [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
        set enclosure [rule Cnt.c]
        set cut [rule Cnt.a]
        set pair_width [expr {[rule V1.a] + 2 * [rule Mn.c]}]
        set double_contact [expr {2 * $cut + [rule Cnt.b]}]

        foreach segment $segments {
            lassign $segment start end
            paint $diffusion [expr {$x0 + $start}] $y0 [expr {$x0 + $end}] [expr {$y0 + $w}]
        }
        if {[llength $nwell]} {
            paint nwell {*}$nwell
        }

        # GATES
        foreach gate $gates index [lsearch -all $gates *] {
            lassign $gate gx net - length
            set gx [expr {$x0 + $gx}]
            set center [expr {$gx + $length / 2.0}]
            set pad_width [expr {max(double($length), 0.30)}]
            set contact_width [expr {$length >= $double_contact + 2 * [rule Cnt.d] - 1e-9 ? $double_contact : $cut}]
            set riser [expr {max(0.30, $contact_width)}]
            paint poly $gx [expr {$y0 - [rule Gat.c]}] [expr {$gx + $length}] $pad_bottom
            paint poly [expr {$center - $pad_width / 2}] $pad_bottom [expr {$center + $pad_width / 2}] $pad_top
            paint polycont [expr {$center - $contact_width / 2}] [expr {$pad_bottom + [rule Cnt.d]}] \
                [expr {$center + $contact_width / 2}] [expr {$pad_bottom + [rule Cnt.d] + $cut}]
            if {[dict exists $ties $index]} {
                paint metal1 [expr {$center - $riser / 2}] $pad_bottom [expr {$center + $riser / 2}] $pad_top
                continue
            }
            set ty [dict get $track_y gate $net]
            set reach [expr {[dict exists $gate_bridges $index] ? [dict get $gate_bridges $index] : 0}]
            paint metal1 [expr {$center - $riser / 2}] $pad_bottom [expr {$center + $riser / 2}] [expr {$ty + $pad_y / 2}]
            paint metal1 [expr {$center - $pair_pad / 2}] [expr {$ty - $pad_y / 2}] \
                [expr {$center + $reach + $pair_pad / 2}] [expr {$ty + $pad_y / 2}]
            paint via1 [expr {$center - $pair_length / 2}] [expr {$ty - $pair_width / 2}] \
                [expr {$center + $reach + $pair_length / 2}] [expr {$ty + $pair_width / 2}]
        }
        foreach bar $bars {
            lassign $bar from to
            paint metal1 [expr {$x0 + $from - $cut / 2}] $pad_bottom [expr {$x0 + $to + $cut / 2}] $pad_top
        }

        # STRIPS
        foreach strip $strips index [lsearch -all $strips *] {
            lassign $strip cx net
            set cx [expr {$x0 + $cx}]
            set center [expr {$cx + $cut / 2}]
            set ty [dict get $track_y strip $net]
            set reach [expr {[dict exists $strip_bridges $index] ? [dict get $strip_bridges $index] : 0}]
            set strip_top [expr {$index in $raised ? $pad_top : $y0 + $w - $enclosure + [rule M1.c1]}]
            set strip_bottom [expr {min($ty - $pad_y / 2, $y0 + $enclosure - [rule M1.c1])}]
            paint metal1 $cx $strip_bottom [expr {$cx + $cut}] $strip_top
            paint metal1 [expr {$center - $pair_pad / 2}] [expr {$ty - $pad_y / 2}] \
                [expr {$center + $reach + $pair_pad / 2}] [expr {$ty + $pad_y / 2}]
            paint $contact $cx [expr {$y0 + $enclosure}] [expr {$cx + $cut}] [expr {$y0 + $w - $enclosure}]
            paint via1 [expr {$center - $pair_length / 2}] [expr {$ty - $pair_width / 2}] \
                [expr {$center + $reach + $pair_length / 2}] [expr {$ty + $pair_width / 2}]
        }

        foreach track $tracks {
            set y [dict get $track y]
            paint metal2 0 [expr {$y - $track_width / 2}] $width [expr {$y + $track_width / 2}]
        }
        save_cell $name
        return $name
    }

    proc mos_row {args} {
        set plan [mos_row_plan {*}$args]
        mos_row_paint $plan
        dict with plan {}

        set devices [dict create]
        dict for {letter figure} $figures {
            set values [dict get $figure stress]
            set centres_of [dict get $figure centres]
            dict set devices $letter [dict create \
                fingers [llength $values] \
                stress [format %.4f [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]] \
                centroid [format %.4f [expr {$x0 + [tcl::mathop::+ {*}$centres_of] / [llength $centres_of]}]] \
                source_left [dict get $figure source_left] \
                source_right [dict get $figure source_right]]
        }
        return [dict create cell $name width [snap $width] height [snap $height] \
            tracks $tracks fingers $fingers active [lmap value $active {snap $value}] \
            metal1 [lmap value $metal1 {snap $value}] well [lmap value $nwell {snap $value}] \
            pitch [snap $pitch] pattern $pattern devices $devices]
    }
}
