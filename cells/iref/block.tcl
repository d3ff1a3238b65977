# The reference block drawn by rows of one type and channel length, and routed over them

namespace eval iref {
    namespace path ::aitbias

    variable row_gap 0.55       ;# rows side by side
    variable strip_tracks over  ;# a row's strip tracks over its diffusion
    variable band_gap 0.40      ;# bands one over the other, Metal2 track to track
    # Between bands from the bottom of each ring, for Metal2 lanes
    variable channels {nmos {0.40 0.80 0.80 0.95} pmos {0.80}}
    variable lane_step 0.05     ;# trial heights of a Metal2 lane
    variable lane_tries 30      ;# lanes a spine's stub tries, the nearest first
    variable column_pitch 0.40  ;# trial positions of a trunk
    variable span 2.00          ;# least room a trunk keeps to choose its column
    variable column_room 0.80   ;# of a row's length for each net's trunk
    variable clearance 0.40     ;# ring to its contents, over pSD.j
    variable ring_gap 0.80      ;# NWell ring to substrate ring
    variable space 0.25         ;# Metal2 or Metal3 of two nets, over Mn.b
    variable track 0.30
    variable rail_step 4.00     ;# Via1 pairs along a ring's rail

    # ROWS
    # name type w l pattern nets, then mos_row options and, where a row
    # needs less than column_room of length a net, its own room. Letters
    # follow the schematic's devices; D is the row's dummy.
    variable rows {
        p_loop1 pmos 2 2 AABBCCCCBBAA {A {d L1PG g L1PG s VDD} B {d NG1 g L1PG s VDD} C {d OUT g L1PG s VDD}} {dummy_l 0.5}
        p_loop2 pmos 2 2 AABBCCCCBBAA {A {d L2PG g L2PG s VDD} B {d NG2 g L2PG s VDD} C {d I2 g L2PG s VDD}} {dummy_l 0.5}
        p_z     pmos 8 2 ABBA {A {d Z g Z s VDD} B {d Y g Z s VDD}} {dummy_l 0.5}
        p_pb    pmos 2 2 BBAACCEE {A {d PB g PB s VDD} B {d PN g PB s VDD} C {d PL g PB s VDD} E {d PA g PB s VDD}} {dummy_l 0.5}
        p_p3    pmos 2.275 2 AABB {A {d P3 g Z s VDD} B {d REF g VC1 s P3}} {dummies 0 dummy_l 0.5}
        p_cas   pmos 4 4 ABC {A {d VN2 g VC1 s PN} B {d VCNL g VC1 s PL} C {d REF g VC1 s PA}} {dummies 0 dummy_l 0.5}
        p_m16c  pmos 0.3 4 A {A {d ITD g VC1 s P16}} {dummies 0 dummy_l 0.5}
        p_mpc   pmos 0.5 8 A {A {d VC1 g VC1 s VDD}} {dummies 0 dummy_l 0.5}
        p_m16   pmos 0.3 10 A {A {d P16 g T s VDD}} {dummies 0 dummy_l 0.5}
        p_det   pmos 2.4 0.5 ABCE {A {d L1DET g L1PG s VDD} B {d L2DET g L2PG s VDD} C {d SDET g Z s VDD} E {d DETB g PB s VDD}} {dummies 0}
        p_inj   pmos 0.3 0.5 ABCE {A {d NG1 g L1DET s VDD} B {d NG2 g L2DET s VDD} C {d Y g SDET s VDD} E {d VN2 g DETB s VDD}} {dummies 0 room 0.65}

        n_loop1 nmos 7 2 BBBB|DAD|BBBB {A {d NG1 g NG1 s VSS} B {d L1PG g NG1 s L1S2}} {dummy_l 0.5}
        n_loop2 nmos 4 1.0 BBB|DAAD|BBB {A {d NG2 g NG2 s VSS} B {d L2PG g NG2 s L2S2}} {dummy_l 0.5}
        n_sub   nmos 2 2 AABBAA {A {d I2 g I2 s VSS} B {d OUT g I2 s VSS}} {dummy_l 0.5}
        n_out   nmos 2.6 2 AAABCEAAA {A {d NM g OUT s VSS} B {d OUT g OUT s VSS} C {d N1 g OUT s VSS} E {d VC1 g OUT s VSS}} {dummy_l 0.5}
        n_cas   nmos 2.6 2 AAACB {A {d T g VCNL s NM} B {d VN2 g VN2 s VN1} C {d VN1 g VN1 s VSS}} {dummies 0 dummy_l 0.5}
        n_ab    nmos 4 2 AABB {A {d Y g X s VSS} B {d Z g Y s X}} {dummies 0 dummy_l 0.5}
        n_mt    nmos 0.5 2 AAAA {A {d XT g ITD s VSS}} {dummies 0 dummy_l 0.5}
        n_mi    nmos 0.55 2 AA {A {d XI g ITD s VSS}} {dummies 0 dummy_l 0.5}
        n_l4    nmos 0.5 4 ABBBB {A {d VCNL g VCNL s VSS} B {d ITD g VCNL s XT}} {dummies 0 dummy_l 0.5}
        n_mic   nmos 0.55 4 AA {A {d REF g VCNL s XI}} {dummies 0 dummy_l 0.5}
        n_mn1c  nmos 1.3 4 AA {A {d PB g VN2 s N1}} {dummies 0 dummy_l 0.5}
        n_caps  nmos 2 1.0 ABCE {A {d VSS g L1DET s VSS} B {d VSS g L2DET s VSS} C {d VSS g SDET s VSS} E {d VSS g DETB s VSS}} {dummies 0}
        n_pd    nmos 0.3 1.0 AB {A {d L1DET g NG1 s VSS} B {d L2DET g NG2 s VSS}} {dummies 0}
        n_pds   nmos 0.3 2 AB {A {d SDET g X s VSS} B {d DETB g VN1 s VSS}} {dummies 0}
        n_om    nmos 2.6 2 ABBBBBBBBBA {A {d XA g REF s VSS} B {d XB g REF s VSS}} {dummy_l 0.5}
        n_omc   nmos 2.6 2 ABBBBBBBBBA {A {d REF g VCNL s XA} B {d IREF g VCNL s XB}} {dummy_l 0.5}
    }

    # BANDS
    # Bottom to top in each ring, rows left to right
    variable nmos_bands {
        {n_omc n_sub n_pds}
        {n_om n_l4}
        {n_out {n_mt n_mi} n_mn1c}
        {n_loop1 {n_cas n_mic} n_caps n_pd}
        {r_t r_c1 r_2 {n_loop2 n_ab}}
    }
    variable pmos_bands {
        {p_cas p_inj {p_loop1 p_loop2}}
        {p_det {p_pb p_mpc} {p_p3 p_m16 p_m16c} p_z}
    }

    # RESISTOR STRINGS
    # name w l units ends taps dummies, placed in the bands like the rows
    variable strings {
        r_t  0.5 9.75 14 {VDD T}    {}      1
        r_c1 0.5 9.75 19 {L1S2 X}   {6 VSS} 0
        r_2  0.5 12.965 2 {L2S2 VSS} {}      0
    }

    # Nets labelled for the benches; none is a port
    variable probes {NG1 NG2 OUT I2 REF}

    proc problem {message} {
        return -code error -errorcode {IREF BLOCK} "iref block: $message"
    }

    # DRAWING OF THE PARTS

    proc draw_rows {} {
        variable rows
        variable strip_tracks
        variable strings
        set made [dict create]
        variable column_room
        foreach {name type w l pattern nets options} $rows {
            # A row may ask for less room a net than the block's
            set room $column_room
            if {[dict exists $options room]} {
                set room [dict get $options room]
                dict unset options room
            }
            set well [expr {$type eq "pmos" ? [list well 0.5] : {}}]
            set row [mos_row name $name type $type w $w l $l pattern $pattern nets $nets strip_tracks $strip_tracks \
                dummies 1 {*}$well {*}$options]

            # A short row's tracks run on past its end, so that each of its
            # nets finds a column for its trunk
            set count [llength [lsort -unique [lmap track [dict get $row tracks] {dict get $track net}]]]
            set need [snap [expr {$room * $count + $::aitbias::pair_pad}]]
            if {$need > [dict get $row width]} {
                dict set row drawn_width [dict get $row width]
                dict set row width $need
                dict set row tracks [lmap track [dict get $row tracks] {dict set track x2 $need}]
            }
            dict set made $name $row
        }
        foreach {name w l units ends taps dummies} $strings {
            dict set made $name [resistor_string name $name w $w l $l units $units ends $ends taps $taps \
                dummies $dummies]
        }
        return $made
    }

    # Parts of each band at (x, y), bands stacked from Y up. A band item is a
    # part, or a column of parts from the bottom up. Returns the placements
    # and each band's box.
    proc stack {made bands y gaps} {
        variable row_gap
        variable band_gap
        set placed {}
        set band_boxes {}
        foreach band $bands index [lsearch -all $bands *] {
            set x 0.0
            set height 0.0
            foreach column $band {
                set top $y
                set width 0.0
                foreach name $column {
                    if {![dict exists $made $name]} {
                        problem "band $index names $name, which is not drawn"
                    }
                    set part [dict get $made $name]
                    lappend placed [dict create name $name x [snap $x] y [snap $top] part $part]
                    set top [expr {$top + [dict get $part height] + $band_gap}]
                    set width [expr {max($width, [dict get $part width])}]
                }
                set x [expr {$x + $width + $row_gap}]
                set height [expr {max($height, $top - $band_gap - $y)}]
            }
            lappend band_boxes [list 0 [snap $y] [snap [expr {$x - $row_gap}]] [snap [expr {$y + $height}]]]
            set y [expr {$y + $height + [lindex $gaps $index]}]
        }
        return [list $placed $band_boxes]
    }

    proc bounds {boxes} {
        set xs {}
        set ys {}
        foreach box $boxes {
            lappend xs [lindex $box 0] [lindex $box 2]
            lappend ys [lindex $box 1] [lindex $box 3]
        }
        return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }

    # ROUTING

    # Every Metal2 shape that a net is reached on, each {net kind x1 x2 y}: a
    # row's track, a tap strap's track, a string's landing (with the string's
    # bottom and top after it) or a ring's rail
    proc terminals {placed rails} {
        set result {}
        foreach item $placed {
            set x [dict get $item x]
            set y [dict get $item y]
            set part [dict get $item part]
            if {[dict exists $part tracks]} {
                foreach track [dict get $part tracks] {
                    set kind [expr {[dict get $track side] eq "strap" ? "strap" : "track"}]
                    lappend result [list [dict get $track net] $kind \
                        [snap [expr {$x + [dict get $track x1]}]] [snap [expr {$x + [dict get $track x2]}]] \
                        [snap [expr {$y + [dict get $track y]}]]]
                }
                continue
            }
            set points [dict get $part terminals]
            foreach point [dict get $part dummy_terminals] {
                lappend points [dict get $part dummy_net] $point
            }
            foreach {net point} $points {
                lassign $point px py
                set px [snap [expr {$x + $px}]]
                lappend result [list $net landing $px $px [snap [expr {$y + $py}]] \
                    [list $y [snap [expr {$y + [dict get $part height]}]]]]
            }
        }
        foreach rail $rails {
            lappend result $rail
        }
        return $result
    }

    # Groups of a net's shapes that one trunk can join, each {x1 x2 shapes},
    # the trunk's allowed span shrunk by half a via pad on a track. A shape
    # that would leave the trunk less than SPAN to choose from starts a group
    # of its own, since a narrow span finds its column taken.
    proc clusters {shapes} {
        variable span
        set pad [expr {$::aitbias::pair_pad / 2}]
        set rails {}
        set straps {}
        set others {}
        foreach shape $shapes {
            switch -- [lindex $shape 1] {
                rail {lappend rails $shape}
                strap {lappend straps $shape}
                default {lappend others $shape}
            }
        }
        set result {}

        # A supply's shape takes a trunk of its own to the nearest rail or
        # tap strap, or else to the next, and a strap to a rail
        if {[llength $rails]} {
            foreach shape [list {*}$others {*}$straps] {
                lassign $shape - kind x1 x2 y
                if {$kind ne "landing"} {
                    set x1 [expr {$x1 + $pad}]
                    set x2 [expr {$x2 - $pad}]
                }
                set buses [expr {$kind eq "strap" ? $rails : [list {*}$rails {*}$straps]}]
                set buses [lmap item [lsort -real -index 0 [lmap bus $buses {
                    list [expr {abs([lindex $bus 4] - $y)}] $bus
                }]] {lindex $item 1}]
                lappend result [list $x1 $x2 [list $shape [lindex $buses 0]] $buses]
            }
            return $result
        }

        set low ""
        foreach shape [lsort -real -index 2 $others] {
            lassign $shape - kind x1 x2
            if {$kind eq "track"} {
                set x1 [expr {$x1 + $pad}]
                set x2 [expr {$x2 - $pad}]
            }
            set fits [expr {$low ne "" && max($low, $x1) <= min($high, $x2)}]
            if {$fits && $kind ne "landing" && min($high, $x2) - max($low, $x1) < min($span, $high - $low)} {
                set fits 0
            }
            if {$fits} {
                set low [expr {max($low, $x1)}]
                set high [expr {min($high, $x2)}]
                lappend members $shape
                continue
            }
            if {$low ne ""} {
                lappend result [list $low $high [list {*}$members {*}$rails]]
            }
            lassign [list $x1 $x2 [list $shape]] low high members
        }
        if {$low ne ""} {
            lappend result [list $low $high [list {*}$members {*}$rails]]
        }
        return $result
    }

    # Metal3 of a trunk at X from Y1 to Y2 with via pads at VIAS, as boxes
    proc trunk_boxes {x y1 y2 vias} {
        variable track
        set pad [expr {$::aitbias::pair_pad / 2}]
        set half [expr {$track / 2}]
        set boxes [list [list [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]]]
        foreach via $vias {
            lassign $via y kind
            if {$kind eq "landing"} {
                lappend boxes [list [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]]
            } else {
                lappend boxes [list [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]]
            }
        }
        return $boxes
    }

    proc clear_of {boxes taken net} {
        variable space
        foreach box $boxes {
            lassign $box ax1 ay1 ax2 ay2
            foreach item $taken {
                lassign $item other bx1 by1 bx2 by2
                if {!($ax1 < $bx2 + $space && $bx1 < $ax2 + $space && $ay1 < $by2 + $space && $by1 < $ay2 + $space)} {
                    continue
                }
                # Shapes of one net may touch, but not stand closer than a space apart
                if {$other ne $net || !($ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2)} {
                    return 0
                }
            }
        }
        return 1
    }

    # Heights of a lane of NET from X1 to X2 that clear every Metal2 shape of
    # another net, at most COUNT of them, the nearest to the middle of Y1 and
    # Y2 between BOTTOM and TOP first
    proc free_lanes {net x1 x2 y1 y2 metal2 bottom top {count 1}} {
        variable track
        variable lane_step
        set middle [expr {($y1 + $y2) / 2.0}]
        set half [expr {$track / 2}]
        set steps [expr {int(max($middle - $bottom, $top - $middle) / $lane_step) + 1}]
        set found {}
        for {set step 0} {$step <= $steps} {incr step} {
            foreach sign {1 -1} {
                set y [snap [expr {$middle + $sign * $step * $lane_step}]]
                if {$y < $bottom || $y > $top || $y in $found} {
                    continue
                }
                if {[clear_of [list [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]] $metal2 $net]} {
                    lappend found $y
                    if {[llength $found] >= $count} {
                        return $found
                    }
                }
            }
        }
        return $found
    }

    # Lanes and trunks of every net. A net in ALONE is routed on a spine
    # instead: one trunk anywhere in the block, and from each of its shapes a
    # short trunk to a lane of its own that runs to the spine. Returns each
    # trunk {net x y1 y2 vias} and each lane {net y x1 x2}.
    proc route_nets {shapes metal2 alone bottom top left right} {
        variable track
        variable column_pitch
        set pad [expr {$::aitbias::pair_pad / 2}]
        set drawn {}
        set lanes {}

        # A landing's column over its string, and half a micron past its
        # pad, is kept for its own net, since no other position reaches it
        set taken {}
        dict for {net list} $shapes {
            foreach shape $list {
                lassign $shape - kind x - y span
                if {$kind eq "landing"} {
                    lassign $span low high
                    lappend taken [list $net [expr {$x - $pad}] [expr {min($low, $y - $pad - 0.5)}] \
                        [expr {$x + $pad}] [expr {max($high, $y + $pad + 0.5)}]]
                }
            }
        }

        # SPINES
        foreach net $alone {
            take $net [spine $net [dict get $shapes $net] $metal2 $taken $bottom $top $left $right] \
                taken drawn metal2 lanes
        }

        # LANES
        set clustered [dict create]
        set lane_of [dict create]
        dict for {net list} $shapes {
            if {$net in $alone} {
                continue
            }
            set groups [clusters $list]
            dict set clustered $net $groups
            if {[llength $groups] < 2 || [llength [lsearch -all -index 1 $list rail]]} {
                continue
            }
            set ys [lmap shape $list {lindex $shape 4}]
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            set x1 [expr {[tcl::mathfunc::min {*}[lmap group $groups {lindex $group 0}]] - $pad}]
            set x2 [expr {[tcl::mathfunc::max {*}[lmap group $groups {lindex $group 1}]] + $pad}]
            set lane [lindex [free_lanes $net $x1 $x2 $low $high $metal2 $bottom $top] 0]
            if {$lane eq ""} {
                problem "no free Metal2 for a lane of $net from x = [snap $x1] to [snap $x2]"
            }
            dict set lane_of $net $lane
            lappend metal2 [list $net $x1 [expr {$lane - $track / 2}] $x2 [expr {$lane + $track / 2}]]
        }

        # TRUNKS
        set trunks {}
        dict for {net groups} $clustered {
            set lane_y [expr {[dict exists $lane_of $net] ? [dict get $lane_of $net] : ""}]
            if {[llength $groups] == 1 && [llength [lindex $groups 0 2]] < 2} {
                continue
            }
            foreach group $groups {
                lassign $group low high members buses
                set vias {}
                foreach shape $members {
                    lappend vias [list [lindex $shape 4] [lindex $shape 1]]
                }
                if {$lane_y ne ""} {
                    lappend vias [list $lane_y lane]
                }
                set choices [list $vias]
                foreach bus [lrange $buses 1 end] {
                    lappend choices [list [lindex $vias 0] [list [lindex $bus 4] [lindex $bus 1]]]
                }
                lappend trunks [list $net $low $high $choices [list [lindex $members 0] $buses]]
            }
        }
        # The narrowest spans choose first
        set trunks [lmap item [lsort -real -index 0 [lmap trunk $trunks {
            list [expr {[lindex $trunk 2] - [lindex $trunk 1]}] $trunk
        }]] {lindex $item 1}]
        foreach trunk $trunks {
            lassign $trunk net low high choices supply
            set found ""
            foreach vias $choices {
                set ys [lmap via $vias {lindex $via 0}]
                set y1 [tcl::mathfunc::min {*}$ys]
                set y2 [tcl::mathfunc::max {*}$ys]
                set found [column $net $low $high $y1 $y2 $vias $taken]
                if {$found ne ""} {
                    break
                }
            }
            # A supply's shape that no straight trunk joins to a bus reaches
            # one on a spine of its own
            if {$found eq "" && [llength [lindex $supply 1]]} {
                lassign $supply shape buses
                foreach bus $buses {
                    set own [list [list $low $high [lindex $shape 4] [lindex $shape 1]] \
                        [list [expr {[lindex $bus 2] + $pad}] [expr {[lindex $bus 3] - $pad}] [lindex $bus 4] [lindex $bus 1]]]
                    if {![catch {spine_search $net $own $metal2 $taken $bottom $top $left $right} routed]} {
                        break
                    }
                    set routed ""
                }
                if {$routed eq ""} {
                    return -code error -errorcode [list IREF SUPPLY $net] \
                        "iref block: no trunk or spine joins the $net shape at y = [lindex $shape 4] to a rail"
                }
                take $net $routed taken drawn metal2 lanes
                continue
            }
            if {$found eq ""} {
                return -code error -errorcode [list IREF TRUNK $net] \
                    "iref block: no column clears the trunk of $net between x = [snap $low] and [snap $high] from y = $y1 to $y2"
            }
            foreach box [trunk_boxes $found $y1 $y2 $vias] {
                lappend taken [list $net {*}$box]
            }
            lappend drawn [list $net $found $y1 $y2 $vias]
        }
        dict for {net y} $lane_of {
            set xs {}
            foreach trunk $drawn {
                if {[lindex $trunk 0] eq $net} {
                    lappend xs [lindex $trunk 1]
                }
            }
            lappend lanes [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        return [list $drawn $lanes]
    }

    # The trunks and lanes of a spine ROUTED for NET, added to what is taken
    # and drawn
    proc take {net routed taken_name drawn_name metal2_name lanes_name} {
        variable track
        upvar $taken_name taken $drawn_name drawn $metal2_name metal2 $lanes_name lanes
        set pad [expr {$::aitbias::pair_pad / 2}]
        lassign $routed trunks spine_lanes
        foreach trunk $trunks {
            lassign $trunk - x y1 y2 vias
            foreach box [trunk_boxes $x $y1 $y2 $vias] {
                lappend taken [list $net {*}$box]
            }
            lappend drawn $trunk
        }
        foreach lane $spine_lanes {
            lassign $lane - y x1 x2
            lappend metal2 [list $net [expr {$x1 - $pad}] [expr {$y - $track / 2}] [expr {$x2 + $pad}] [expr {$y + $track / 2}]]
            lappend lanes $lane
        }
    }

    # First position from LOW to HIGH where a trunk of NET from Y1 to Y2 with
    # VIAS clears TAKEN; empty if none
    proc column {net low high y1 y2 vias taken} {
        variable column_pitch
        for {set x $low} {$x <= $high + 1e-6} {set x [expr {$x + $column_pitch}]} {
            set x [snap $x]
            if {[clear_of [trunk_boxes $x $y1 $y2 $vias] $taken $net]} {
                return $x
            }
        }
        return ""
    }

    # Spine route of NET: the spine nearest the shapes' mean that every shape
    # reaches by a short trunk and a lane of its own
    proc spine {net shapes metal2 taken bottom top left right} {
        variable column_pitch
        variable track
        set pad [expr {$::aitbias::pair_pad / 2}]
        set own {}
        foreach shape $shapes {
            lassign $shape - kind x1 x2 y
            if {$kind eq "rail"} {
                problem "net $net has rails and takes no spine"
            }
            if {$kind ne "landing"} {
                set x1 [expr {$x1 + $pad}]
                set x2 [expr {$x2 - $pad}]
            }
            lappend own [list $x1 $x2 $y $kind]
        }
        return [spine_search $net $own $metal2 $taken $bottom $top $left $right]
    }

    # The spine of NET nearest the mean of OWN, each {x1 x2 y kind}, that
    # every one of them reaches; an error if none
    proc spine_search {net own metal2 taken bottom top left right} {
        variable column_pitch
        set centre [expr {[tcl::mathop::+ {*}[lmap item $own {expr {([lindex $item 0] + [lindex $item 1]) / 2.0}}]] / [llength $own]}]
        set steps [expr {int(max($centre - $left, $right - $centre) / $column_pitch) + 1}]
        for {set step 0} {$step <= $steps} {incr step} {
            foreach sign {1 -1} {
                set spine_x [snap [expr {$centre + $sign * $step * $column_pitch}]]
                if {$spine_x < $left || $spine_x > $right} {
                    continue
                }
                set result [spine_at $net $spine_x $own $metal2 $taken $bottom $top]
                if {[llength $result]} {
                    return $result
                }
            }
        }
        return -code error -errorcode [list IREF SPINE $net] "iref block: no spine reaches every shape of $net"
    }

    proc spine_at {net spine_x own metal2 taken bottom top} {
        variable track
        variable lane_tries
        variable column_pitch
        set pad [expr {$::aitbias::pair_pad / 2}]
        set trunks {}
        set lanes {}
        set spine_vias {}
        foreach item $own {
            lassign $item x1 x2 y kind
            set nearest [expr {min(max($spine_x, $x1), $x2)}]
            if {abs($nearest - $spine_x) < 1e-6} {
                lappend spine_vias [list $y $kind]
                continue
            }

            # The stub stands as near the spine as its shape allows, else
            # further along the shape
            set stubs [list $nearest]
            for {set x $x1} {$x <= $x2 + 1e-6} {set x [expr {$x + $column_pitch}]} {
                lappend stubs $x
            }
            set stubs [lsort -real -command [list apply {{to a b} {
                expr {abs($a - $to) < abs($b - $to) ? -1 : (abs($a - $to) > abs($b - $to) ? 1 : 0)}
            }} $spine_x] $stubs]
            set found ""
            foreach stub $stubs {
                set stub [snap $stub]
                set lane_x1 [expr {min($stub, $spine_x) - $pad}]
                set lane_x2 [expr {max($stub, $spine_x) + $pad}]
                foreach lane [free_lanes $net $lane_x1 $lane_x2 $y $y $metal2 $bottom $top $lane_tries] {
                    set vias [list [list $y $kind] [list $lane lane]]
                    set boxes [trunk_boxes $stub [expr {min($y, $lane)}] [expr {max($y, $lane)}] $vias]
                    if {[clear_of $boxes $taken $net]} {
                        set found $lane
                        break
                    }
                }
                if {$found ne ""} {
                    break
                }
            }
            if {$found eq ""} {
                return {}
            }
            set lane $found
            foreach box $boxes {
                lappend taken [list $net {*}$box]
            }
            lappend metal2 [list $net $lane_x1 [expr {$lane - $track / 2}] $lane_x2 [expr {$lane + $track / 2}]]
            lappend trunks [list $net $stub [expr {min($y, $lane)}] [expr {max($y, $lane)}] $vias]
            lappend lanes [list $net $lane [expr {min($stub, $spine_x)}] [expr {max($stub, $spine_x)}]]
            lappend spine_vias [list $lane lane]
        }
        set ys [lmap via $spine_vias {lindex $via 0}]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {![clear_of [trunk_boxes $spine_x $y1 $y2 $spine_vias] $taken $net]} {
            return {}
        }
        lappend trunks [list $net $spine_x $y1 $y2 $spine_vias]
        return [list $trunks $lanes]
    }

    # THE BLOCK

    proc draw {name} {
        variable strings
        variable nmos_bands
        variable pmos_bands
        variable probes
        variable clearance
        variable ring_gap
        variable track
        variable band_gap
        variable channels
        variable column_pitch
        variable rail_step
        set ring 0.36
        set well [rule NW.e]
        set pad [expr {$::aitbias::pair_pad / 2}]

        # PARTS
        # A band named tap is a substrate or well tap strap across its ring
        set made [draw_rows]
        set band_lists [dict create nmos $nmos_bands pmos $pmos_bands]
        foreach region {nmos pmos} {
            set bands [dict get $band_lists $region]
            set widths {}
            foreach band $bands {
                if {$band ne "tap"} {
                    lappend widths [lindex [lindex [stack $made [list $band] 0 {0}] 1] 0 2]
                }
            }
            set length [tcl::mathfunc::max {*}$widths]
            foreach band $bands index [lsearch -all $bands *] {
                if {$band eq "tap"} {
                    set strap ${region}_tap_$index
                    dict set made $strap [tap_strap name $strap type $region length [snap $length]]
                    lset bands $index $strap
                }
            }
            dict set band_lists $region $bands
        }

        # PLACEMENT
        set x0 [snap [expr {$well + $ring + $clearance}]]
        set gaps [dict create]
        foreach region {nmos pmos} {
            set list [dict get $channels $region]
            if {[llength $list] != [llength [dict get $band_lists $region]] - 1} {
                problem "$region channels {$list} must be one fewer than its bands"
            }
            dict set gaps $region [list {*}$list 0]
        }
        set y [expr {$ring + $clearance}]
        lassign [stack $made [dict get $band_lists nmos] $y [dict get $gaps nmos]] nmos_placed nmos_boxes
        set nmos_box [bounds $nmos_boxes]
        set y [expr {[lindex $nmos_box 3] + $clearance + $ring + $ring_gap + $well + $ring + $clearance}]
        lassign [stack $made [dict get $band_lists pmos] $y [dict get $gaps pmos]] pmos_placed pmos_boxes
        set pmos_box [bounds $pmos_boxes]
        set placed {}
        foreach item [list {*}$nmos_placed {*}$pmos_placed] {
            dict set item x [snap [expr {[dict get $item x] + $x0}]]
            lappend placed $item
        }
        lassign [bounds [list $nmos_box $pmos_box]] - - content_right -
        set content_right [expr {$content_right + $x0}]
        set nmos_ring [list $x0 [lindex $nmos_box 1] $content_right [lindex $nmos_box 3]]
        set pmos_ring [list $x0 [lindex $pmos_box 1] $content_right [lindex $pmos_box 3]]

        # Rails along both long sides of each ring
        set vss_y [snap [expr {[lindex $nmos_ring 1] - $clearance - $ring / 2}]]
        set vdd_y [snap [expr {[lindex $pmos_ring 3] + $clearance + $ring / 2}]]
        set rail_x1 [snap [expr {$x0 - $clearance - $ring}]]
        set rail_x2 [snap [expr {$content_right + $clearance + $ring}]]
        set vss_top [snap [expr {[lindex $nmos_ring 3] + $clearance + $ring / 2}]]
        set vdd_bottom [snap [expr {[lindex $pmos_ring 1] - $clearance - $ring / 2}]]
        set rails [list [list VSS rail $rail_x1 $rail_x2 $vss_y] [list VSS rail $rail_x1 $rail_x2 $vss_top] \
            [list VDD rail $rail_x1 $rail_x2 $vdd_bottom] [list VDD rail $rail_x1 $rail_x2 $vdd_y]]

        # LANES
        # Nets whose shapes no single trunk joins take a Metal2 lane wherever
        # Metal2 is free, over a row's diffusion or a string's bodies as well
        # as between bands, nearest their middle
        set shapes [dict create]
        set metal2 {}
        foreach shape [terminals $placed $rails] {
            lassign $shape net kind x1 x2 y
            dict lappend shapes $net $shape
            if {$kind eq "landing"} {
                lappend metal2 [list $net [expr {$x1 - $track / 2}] [expr {$y - $pad}] [expr {$x2 + $track / 2}] [expr {$y + $pad}]]
            } else {
                lappend metal2 [list $net $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]]
            }
        }
        set left [snap [expr {$x0 - $clearance - $ring - $well}]]
        set iref ""
        foreach shape [dict get $shapes IREF] {
            if {[lindex $shape 1] eq "track"} {
                set iref $shape
            }
        }
        if {$iref eq ""} {
            problem "no row carries IREF"
        }
        lappend metal2 [list IREF $left [expr {[lindex $iref 4] - $track / 2}] [lindex $iref 2] [expr {[lindex $iref 4] + $track / 2}]]

        # A net whose trunk finds no column is routed again on a spine
        set alone {}
        while {[catch {route_nets $shapes $metal2 $alone [lindex $nmos_ring 1] [lindex $pmos_ring 3] \
                $x0 $content_right} routed options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] ne {IREF TRUNK} || [lindex $code 2] in $alone} {
                return -options $options $routed
            }
            lappend alone [lindex $code 2]
        }
        lassign $routed drawn lanes

        # PAINT
        new_cell $name
        foreach item $placed {
            set part [dict get $item part]
            place [dict get $part cell] [dict get $item x] [dict get $item y]
            if {[dict exists $part drawn_width]} {
                foreach line [dict get $part tracks] {
                    set y [expr {[dict get $item y] + [dict get $line y]}]
                    paint metal2 [expr {[dict get $item x] + [dict get $part drawn_width]}] [expr {$y - $track / 2}] \
                        [expr {[dict get $item x] + [dict get $part width]}] [expr {$y + $track / 2}]
                }
            }
        }
        set nring [guard_ring name ${name}_nmos_ring type nmos box [lmap v $nmos_ring {snap $v}] clearance $clearance]
        set pring [guard_ring name ${name}_pmos_ring type pmos box [lmap v $pmos_ring {snap $v}] clearance $clearance]
        magic::load $name
        place ${name}_nmos_ring 0 0
        place ${name}_pmos_ring 0 0
        foreach rail $rails {
            lassign $rail net - x1 x2 y
            route::strap metal2 $track [list [list $x1 $y] [list $x2 $y]]
            for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + $rail_step}]} {
                route::via [snap $x] $y metal1 metal2
            }
        }
        foreach item $drawn {
            lassign $item net x y1 y2 vias
            if {$y2 > $y1} {
                route::strap metal3 $track [list [list $x $y1] [list $x $y2]]
            }

            # Where the Metal2 of two shapes of the trunk's net overlap at
            # the trunk, one via pair serves both: a second pair beside the
            # first would merge with it into one via area, whose cuts Magic
            # lays out again as lone cuts, or break V2.b. A landing's
            # Metal2 reaches a pad from its height, a track's or a lane's
            # half a track; two landings share a pair only at one height.
            set kept {}
            foreach via [lsort -index 1 -command {apply {{a b} {expr {($a eq "lane") - ($b eq "lane")}}}} $vias] {
                lassign $via y kind
                set reach [expr {$kind eq "landing" ? $pad : $track / 2}]
                set shared 0
                foreach other $kept {
                    lassign $other other_y other_kind other_reach
                    set both [expr {$kind eq "landing" && $other_kind eq "landing"}]
                    if {abs($other_y - $y) < 1e-6 \
                            || (!$both && abs($other_y - $y) <= $reach + $other_reach + 1e-6)} {
                        set shared 1
                        break
                    }
                }
                if {$shared} {
                    continue
                }
                lappend kept [list $y $kind $reach]
                route::via $x $y metal2 metal3 [expr {$kind eq "landing" ? "y" : "x"}]
            }
        }
        foreach lane $lanes {
            lassign $lane net y x1 x2
            if {$x2 > $x1} {
                route::strap metal2 $track [list [list $x1 $y] [list $x2 $y]]
            }
        }

        # PORTS AND PROBES
        route::pin VSS [snap [expr {$rail_x1 + 0.2}]] $vss_y
        route::pin VDD [snap [expr {$rail_x1 + 0.2}]] $vdd_y
        lassign $iref - - ix1 - iy
        route::strap metal2 $track [list [list [expr {$left + $track / 2}] $iy] [list $ix1 $iy]]
        route::pin IREF [snap [expr {$left + 0.2}]] $iy
        foreach net $probes {
            set shape [lindex [dict get $shapes $net] 0]
            lassign $shape - - px1 px2 py
            set px [snap [expr {($px1 + $px2) / 2.0}]]
            paint metal2 [expr {$px - $track / 2}] [expr {$py - $track / 2}] [expr {$px + $track / 2}] [expr {$py + $track / 2}]
            magic::box values ${px}um ${py}um ${px}um ${py}um
            magic::label $net c metal2
        }
        save_cell $name
        lassign [bounds [list [dict get $nring outline] [dict get $pring outline] \
            [list $left 0 $left 0]]] bx1 by1 bx2 by2
        return [dict create cell $name placed $placed width [snap [expr {$bx2 - $bx1}]] \
            height [snap [expr {$by2 - min($by1, 0)}]] trunks $drawn lanes $lanes \
            spines $alone]
    }

    proc iref {} {
        return [draw iref]
    }
}
