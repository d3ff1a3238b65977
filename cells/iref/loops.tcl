# Beta-multiplier loops of the reference, each with its start-up and resistor, in one ring of each type

namespace eval iref {
    namespace path ::aitbias

    variable gap 0.30          ;# between cells, Metal2 track to track
    variable clearance 0.30    ;# ring to its contents, pSD.j
    variable well_to_tap 0.24  ;# NWell to the substrate ring, NW.f
    variable cut_pitch 0.42    ;# drawn via cut 0.20 plus V1.b and V2.b
    variable pad 0.38          ;# via pad of aitbias::route::via
    variable wide 0.80         ;# a strap that holds two cuts across it
    variable ring_width 0.36

    # PLACEMENT

    # Where DEVICE goes, turned by ORIENTATION (0, 90v for the transpose,
    # 270 for a quarter turn to the left), the lower left of its box at (x, y)
    proc spot {device orientation x y} {
        if {$orientation ni {0 90v 270}} {
            error "iref::spot: orientation $orientation is not used here"
        }
        set width [dict get $device width]
        set height [dict get $device height]
        if {$orientation eq "0"} {
            set size [list $width $height]
        } else {
            set size [list $height $width]
        }
        return [dict create cell [dict get $device cell] orientation $orientation \
            x [snap $x] y [snap $y] height $height size $size]
    }

    proc put {placement} {
        set ox [dict get $placement x]
        set oy [dict get $placement y]
        if {[dict get $placement orientation] eq "270"} {
            set ox [snap [expr {$ox + [dict get $placement height]}]]
        }
        magic::box values ${ox}um ${oy}um ${ox}um ${oy}um
        magic::getcell [dict get $placement cell] [dict get $placement orientation] child 0 0
    }

    # A point of a placed cell, from its own frame into the parent's
    proc at {placement px py} {
        set x [dict get $placement x]
        set y [dict get $placement y]
        switch -- [dict get $placement orientation] {
            0 {
                return [list [snap [expr {$x + $px}]] [snap [expr {$y + $py}]]]
            }
            90v {
                return [list [snap [expr {$x + $py}]] [snap [expr {$y + $px}]]]
            }
            270 {
                set height [dict get $placement height]
                return [list [snap [expr {$x + $height - $py}]] [snap [expr {$y + $px}]]]
            }
        }
    }

    proc right {placement} {
        return [snap [expr {[dict get $placement x] + [lindex [dict get $placement size] 0]}]]
    }

    proc top {placement} {
        return [snap [expr {[dict get $placement y] + [lindex [dict get $placement size] 1]}]]
    }

    # Tracks of a generator's dict as straight lines in the parent,
    # each {net x1 y1 x2 y2}
    proc lines {device placement {net ""}} {
        set result {}
        foreach track [dict get $device tracks] {
            if {$net ne "" && [dict get $track net] ne $net} {
                continue
            }
            set y [dict get $track y]
            set from [at $placement [dict get $track x1] $y]
            set to [at $placement [dict get $track x2] $y]
            lappend result [list [dict get $track net] {*}$from {*}$to]
        }
        return $result
    }

    # Height of the one track of NET (horizontal placements only)
    proc track_y {device placement net {side ""}} {
        foreach track [dict get $device tracks] {
            if {[dict get $track net] eq $net && ($side eq "" || [dict get $track side] eq $side)} {
                return [lindex [at $placement 0 [dict get $track y]] 1]
            }
        }
        error "iref::track_y: no track of $net in [dict get $device cell]"
    }

    # ROUTING

    # Two cuts a level from (x, y) to one cut pitch away towards DIRECTION
    # (+x, -x, +y, -y)
    proc pair {x y from to direction} {
        variable cut_pitch
        set step [expr {[string index $direction 0] eq "-" ? -$cut_pitch / 2 : $cut_pitch / 2}]
        set axis [string index $direction 1]
        if {$axis eq "x"} {
            aitbias::route::via [snap [expr {$x + $step}]] $y $from $to x
        } else {
            aitbias::route::via $x [snap [expr {$y + $step}]] $from $to y
        }
    }

    proc wire {layer width args} {
        aitbias::route::strap $layer $width $args
    }

    # CELL

    # A beta-multiplier loop with its start-up. SIZES gives the pair's finger
    # W and L, the patterns of one outer column of M2 and of the centre column
    # of M1, the PMOS finger W and L, and the resistor's unit W, L and count.
    proc beta_loop {name copy sizes} {
        variable gap
        variable clearance
        variable well_to_tap
        variable cut_pitch
        variable pad
        variable wide
        variable ring_width
        set track $aitbias::track_width
        set pitch $aitbias::track_pitch
        set inset [expr {($wide - $pad) / 2}]

        # DEVICES
        dict with sizes {}
        set mirror [mirror name ${name}_mirror type pmos w $pmos_w l $pmos_l ratio {1 1 1} units 4 dummies 3 \
            in PG outs [list NG $copy]]
        set outer [mos_row name ${name}_pair_outer type nmos w $w l $l pattern $m2 \
            nets {B {d PG g NG s S2}}]
        set centre [mos_row name ${name}_pair_centre type nmos w $w l $l pattern $m1 \
            nets {A {d NG g NG s VSS}}]

        # The start-up devices match nothing, so their end dummies are short
        set short 0.5
        set detector [mos_row name ${name}_ms1 type pmos w 1 l 10 pattern A dummy_l $short \
            nets {A {d DET g PG s VDD}}]
        set pulldown [mos_row name ${name}_ms2 type nmos w 0.3 l 12 pattern A dummy_l $short \
            nets {A {d DET g NG s VSS}}]
        set injector [mos_row name ${name}_ms3 type pmos w 0.3 l 10 pattern A dummy_l $short \
            nets {A {d NG g DET s VDD}}]
        set hold [mos_row name ${name}_mc type nmos w 1 l 2 pattern A dummy_l $short \
            nets {A {d VSS g DET s VSS}}]
        # The string will not take VSS for an end as well as for its
        # dummies, so the low end is named apart and joined to VSS here
        set string [resistor_string name ${name}_r w $r_w l $r_l units $r_units ends {LOW S2} \
            dummy_net VSS]

        # NMOS BAND
        # R1 and the pull-down stand on the bottom of the substrate ring,
        # the pair above them as three columns of the rows turned on their side
        set inner [expr {$ring_width + $clearance}]
        set margin [lindex [dict get $string bodies] 0]
        set string_inset [expr {[dict get $string ring_clearance] - $clearance - $margin}]
        set string_at [spot $string 270 [snap [expr {$inner + $string_inset}]] \
            [snap [expr {$inner + $string_inset}]]]
        # The string's low end may rise on Metal2 at its right edge, so a track
        # pitch more stands between it and the pull-down's tracks
        set pulldown_at [spot $pulldown 0 [snap [expr {[right $string_at] + $gap + $pitch}]] $inner]
        set hold_at [spot $hold 0 [snap [expr {[right $pulldown_at] - [dict get $hold width]}]] \
            [snap [expr {[top $pulldown_at] + $gap}]]]

        set pair_bottom [snap [expr {max([top $string_at], [top $hold_at]) + $gap}]]
        set offset [expr {([dict get $centre width] - [dict get $outer width]) / 2.0}]
        set outer_y [snap [expr {$pair_bottom + max($offset, 0)}]]
        set centre_y [snap [expr {$pair_bottom + max(-$offset, 0)}]]
        set left_at [spot $outer 90v $inner $outer_y]

        # The right column is the left one mirrored, and stands where the
        # channels of both lie symmetric about M1's, so the centroid of M2 in x
        # falls on M1. The centre column moves right until the right one fits.
        set channel [expr {[lindex [dict get $centre active] 1] + $w / 2}]
        set centre_x [snap [expr {max([right $left_at] + $gap, $inner + [dict get $outer height] \
            + [dict get $centre height] + $gap - 2 * $channel)}]]
        set centre_at [spot $centre 90v $centre_x $centre_y]
        set m1_x [expr {[dict get $centre_at x] + $channel}]
        set right_x [snap [expr {2 * $m1_x - [dict get $left_at x] - [dict get $outer height]}]]
        if {$right_x < [right $centre_at] + $gap - 1e-6} {
            error "iref::$name: no room for the right column of the pair"
        }
        set right_at [spot $outer 270 $right_x $outer_y]

        set columns {}
        foreach placement [list $left_at $centre_at $right_at] device [list $outer $centre $outer] {
            lappend columns {*}[lines $device $placement]
        }

        # PG leaves the pair on Metal3 from the PG line farthest from every NG
        # line, since NG climbs on Metal3 too
        set pg_x ""
        set best 0
        foreach line $columns {
            lassign $line net x
            if {$net ne "PG"} {
                continue
            }
            set nearest 1e9
            foreach other $columns {
                if {[lindex $other 0] eq "NG"} {
                    set nearest [expr {min($nearest, abs([lindex $other 1] - $x))}]
                }
            }
            if {$nearest > $best} {
                set best $nearest
                set pg_x $x
            }
        }
        if {$best < $wide / 2 + $track / 2 + 0.21} {
            error "iref::$name: the PG riser has no room between the NG lines"
        }

        set nbox [list $inner $inner \
            [snap [expr {max([right $right_at], [right $pulldown_at], [right $hold_at])}]] \
            [snap [expr {max([top $left_at], [top $centre_at], [top $right_at])}]]]
        set pring [guard_ring name ${name}_pring type nmos box $nbox width $ring_width \
            clearance $clearance]
        lassign [dict get $pring outline] px1 py1 px2 py2
        lassign [dict get $pring centre] - - pcx2 -

        # PMOS BAND
        # One n+ ring above: the mirror, then the injector and the detector
        set well [rule NW.e]
        set pbottom [snap [expr {$py2 + $well_to_tap + $well + $ring_width + $clearance}]]
        set pleft [snap [expr {$well + $ring_width + $clearance}]]
        set mirror_at [spot $mirror 0 $pleft $pbottom]
        set startup_y [snap [expr {[top $mirror_at] + $gap}]]
        set injector_at [spot $injector 0 $pleft $startup_y]
        set detector_at [spot $detector 0 [snap [expr {max([right $injector_at], $pcx2 + $pad / 2) + $gap}]] \
            $startup_y]

        set pbox [list $pleft $pbottom \
            [snap [expr {max([right $mirror_at], [right $detector_at])}]] [top $detector_at]]
        set nring [guard_ring name ${name}_nring type pmos box $pbox width $ring_width \
            clearance $clearance]
        lassign [dict get $nring centre] ncx1 - ncx2 -

        new_cell $name
        foreach placement [list $string_at $pulldown_at $hold_at $left_at $centre_at $right_at \
            $mirror_at $injector_at $detector_at] {
            put $placement
        }
        place ${name}_pring 0 0
        place ${name}_nring 0 0

        # PAIR TRACKS
        set column_top [expr {min([top $left_at], [top $right_at])}]
        set column_bottom [expr {max([dict get $left_at y], [dict get $right_at y])}]
        set pg_y [snap [expr {$column_top - $pitch}]]
        set s2_y [snap [expr {$column_bottom + $pitch}]]

        # PG trunk across the top of the columns
        set xs {}
        foreach line $columns {
            lassign $line net x
            if {$net eq "PG"} {
                pair $x [snap [expr {$pg_y - $cut_pitch / 2}]] metal2 metal3 +y
                lappend xs $x
            }
        }
        set xs [lsort -real $xs]
        wire metal3 $wide [list [snap [expr {[lindex $xs 0] + $inset}]] $pg_y] \
            [list [snap [expr {[lindex $xs end] - $inset}]] $pg_y]

        # S2 trunk across the bottom, down to the top end of R1
        lassign [at $string_at {*}[dict get $string terminals S2]] s2x s2y
        set xs [list $s2x]
        foreach line $columns {
            lassign $line net x
            if {$net eq "S2"} {
                lappend xs $x
            }
        }
        foreach x $xs {
            pair $x [snap [expr {$s2_y - $cut_pitch / 2}]] metal2 metal3 +y
        }
        set xs [lsort -real $xs]
        wire metal3 $wide [list [snap [expr {[lindex $xs 0] + $inset}]] $s2_y] \
            [list [snap [expr {[lindex $xs end] - $inset}]] $s2_y]
        wire metal2 $track [list $s2x $s2y] [list $s2x $s2_y]

        # NG tracks up into the mirror's NG track, the last one also down onto
        # the pull-down's gate. They climb on Metal3 past the mirror's lower
        # tracks, from just under the mirror.
        set mirror_ng [track_y $mirror $mirror_at NG]
        set hop [snap [expr {[dict get $mirror_at y] - 0.20}]]
        set ng_xs {}
        foreach line $columns {
            lassign $line net x y1 - y2
            if {$net eq "NG"} {
                wire metal2 $track [list $x $y2] [list $x $hop]
                lappend ng_xs $x
            }
        }
        set ng_xs [lsort -real $ng_xs]
        wire metal2 $track [list [lindex $ng_xs 0] $hop] [list [lindex $ng_xs end] $hop]
        set riser [lindex $ng_xs 0]
        foreach x $ng_xs {
            if {abs($x - $pg_x) > abs($riser - $pg_x)} {
                set riser $x
            }
        }
        wire metal3 $track [list $riser $hop] [list $riser $mirror_ng]
        aitbias::route::via $riser $hop metal2 metal3 x
        aitbias::route::via $riser $mirror_ng metal2 metal3 x
        set ng_last [lindex $ng_xs end]
        if {$ng_last > [dict get $hold_at x] - $gap - $track && $ng_last < [right $hold_at] + $gap + $track} {
            error "iref::$name: NG on its way to the pull-down would cross the hold capacitor"
        }
        set pulldown_ng [track_y $pulldown $pulldown_at NG]
        foreach line $columns {
            lassign $line net x y1
            if {$net eq "NG" && $x == $ng_last} {
                wire metal2 $track [list $x $y1] [list $x $pulldown_ng]
            }
        }
        if {$ng_last > [right $pulldown_at]} {
            wire metal2 $track [list [right $pulldown_at] $pulldown_ng] [list $ng_last $pulldown_ng]
        } elseif {$ng_last < [dict get $pulldown_at x]} {
            # R1's upper end rises between, so this step goes over it on Metal3
            set landing [snap [expr {[dict get $pulldown_at x] + $pad}]]
            wire metal3 $track [list $ng_last $pulldown_ng] [list $landing $pulldown_ng]
            aitbias::route::via $ng_last $pulldown_ng metal2 metal3 y
            aitbias::route::via $landing $pulldown_ng metal2 metal3 x
        }
        wire metal2 $track [list [dict get $mirror_at x] $mirror_ng] [list $ng_last $mirror_ng]

        # Source of M1 onto the ring above it
        set ring_top [snap [expr {$py2 - $pad / 2}]]
        foreach line $columns {
            lassign $line net x y1 - y2
            if {$net eq "VSS"} {
                wire metal2 $track [list $x $y2] [list $x $ring_top]
                set direction +x
                foreach other $columns {
                    set offset [expr {[lindex $other 1] - $x}]
                    if {[lindex $other 0] ne "VSS" && $offset > 0 && $offset < 1.0} {
                        set direction -x
                    }
                }
                pair $x $ring_top metal1 metal2 $direction
            }
        }

        # MIRROR
        # PG rises on Metal3 from the trunk through both PG tracks of the
        # mirror, and again from the upper one to the gate of MS1
        set mirror_pg [track_y $mirror $mirror_at PG above]
        wire metal3 $wide [list $pg_x $pg_y] [list $pg_x $mirror_pg]
        foreach y [list [track_y $mirror $mirror_at PG below] $mirror_pg] {
            pair [snap [expr {$pg_x - $cut_pitch / 2}]] $y metal2 metal3 +x
        }
        set detector_pg [track_y $detector $detector_at PG]
        set detector_x [snap [expr {[dict get $detector_at x] + [dict get $detector width] / 2.0}]]
        wire metal3 $track [list $detector_x $mirror_pg] [list $detector_x $detector_pg]
        foreach y [list $mirror_pg $detector_pg] {
            aitbias::route::via $detector_x $y metal2 metal3 x
        }

        # Rails and outputs to the left edge, VDD onto both sides of the ring
        set mirror_vdd [track_y $mirror $mirror_at VDD]
        set edge [snap [expr {$track / 2}]]
        foreach net [list VDD $copy NG] {
            set y [track_y $mirror $mirror_at $net]
            wire metal2 $track [list $edge $y] [list [dict get $mirror_at x] $y]
        }
        wire metal2 $track [list [dict get $mirror_at x] $mirror_vdd] [list $ncx2 $mirror_vdd]
        aitbias::route::via $ncx1 $mirror_vdd metal1 metal2 x
        aitbias::route::via $ncx2 $mirror_vdd metal1 metal2 x

        # START-UP
        # NG on Metal3 from the mirror up to the drain of MS3
        set injector_ng [track_y $injector $injector_at NG]
        set ng_x [snap [expr {[dict get $injector_at x] + [dict get $injector width] / 2.0}]]
        wire metal3 $wide [list $ng_x $mirror_ng] [list $ng_x $injector_ng]
        foreach y [list $mirror_ng $injector_ng] {
            pair [snap [expr {$ng_x - $cut_pitch / 2}]] $y metal2 metal3 +x
        }

        # Sources of MS1 and MS3 onto the ring
        set startup_vdd [track_y $injector $injector_at VDD]
        wire metal2 $track [list $ncx1 $startup_vdd] [list $ncx2 $startup_vdd]
        aitbias::route::via $ncx1 $startup_vdd metal1 metal2 x
        aitbias::route::via $ncx2 $startup_vdd metal1 metal2 x

        # DET down the right side of the block on Metal3, over the substrate ring
        set det_x $pcx2
        set det_ys {}
        foreach device [list $injector $detector $pulldown] placement [list $injector_at $detector_at $pulldown_at] {
            set y [track_y $device $placement DET]
            set from [expr {[dict get $placement x] > $det_x ? [dict get $placement x] : [right $placement]}]
            wire metal2 $track [list $from $y] [list $det_x $y]
            lappend det_ys $y
        }
        set det_ys [lsort -real $det_ys]
        wire metal3 $track [list $det_x [lindex $det_ys 0]] [list $det_x [lindex $det_ys end]]

        # Hold capacitor: DET over the NG riser on Metal3, its channel's
        # strips down to the pull-down's source on Metal3
        set hold_det [track_y $hold $hold_at DET]
        set hold_det_x [snap [expr {[right $hold_at] - $pad / 2}]]
        pair [snap [expr {$hold_det_x - $cut_pitch}]] $hold_det metal2 metal3 +x
        wire metal3 $track [list $hold_det_x $hold_det] [list $det_x $hold_det]
        set hold_vss [track_y $hold $hold_at VSS]
        set hold_vss_x [snap [expr {[dict get $hold_at x] + $pad / 2}]]
        wire metal3 $track [list $hold_vss_x $hold_vss] [list $hold_vss_x [track_y $pulldown $pulldown_at VSS]]
        pair $hold_vss_x $hold_vss metal2 metal3 +x
        pair $hold_vss_x [track_y $pulldown $pulldown_at VSS] metal2 metal3 +x
        pair $det_x [lindex $det_ys 0] metal2 metal3 -y
        pair $det_x [lindex $det_ys 1] metal2 metal3 -y
        pair $det_x [lindex $det_ys 2] metal2 metal3 -y

        # R1 AND THE PULL-DOWN TO VSS
        set ring_bottom [snap [expr {$py1 + $pad / 2}]]
        set ring_left [snap [expr {$px1 + $pad / 2}]]
        lassign [at $string_at {*}[dict get $string terminals LOW]] lowx lowy
        set pulldown_vss [track_y $pulldown $pulldown_at VSS]
        wire metal2 $track [list $lowx $lowy] [list $lowx $ring_bottom]
        wire metal2 $track [list $lowx $pulldown_vss] [list [dict get $pulldown_at x] $pulldown_vss]
        pair $lowx $ring_bottom metal1 metal2 -x

        lassign [dict get $string dummy_terminals] first last
        lassign [at $string_at {*}$first] bx by
        wire metal2 $track [list $bx $by] [list $bx $ring_bottom]
        pair $bx $ring_bottom metal1 metal2 -x
        lassign [at $string_at {*}$last] tx ty
        wire metal2 $track [list $edge $ty] [list $tx $ty]
        pair $ring_left $ty metal1 metal2 -y

        # PINS
        foreach net [list VDD $copy NG] {
            aitbias::route::pin $net 0.10 [track_y $mirror $mirror_at $net]
        }
        aitbias::route::pin VSS 0.10 $ty

        save_cell $name
        return [dict create cell $name width [snap [expr {max($px2, [lindex [dict get $nring outline] 2])}]] \
            height [lindex [dict get $nring outline] 3]]
    }

    proc loop1 {} {
        beta_loop loop1 I1 {w 4.0 l 2.0 m2 BBBB m1 A pmos_w 2.0 pmos_l 2.0 r_w 0.5 r_l 10 r_units 6}
    }

    # Loop 2 has the larger relative slope: K2 = 3 and a 1 um pair
    proc loop2 {} {
        beta_loop loop2 I2 {w 4.0 l 1.0 m2 BBB m1 AA pmos_w 2.0 pmos_l 2.0 r_w 0.5 r_l 13.3 r_units 2}
    }
}
