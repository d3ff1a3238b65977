# Temperature stage and output mirror. The stage's rows stand in two
# columns, NMOS and resistors in a p+ ring below, PMOS in an n+ ring above,
# and every net is joined on Metal3 to the right of both.

namespace eval iref {
    namespace path ::aitbias

    variable jumper_pitch 0.80
    variable band_height 34.0  ;# rows in one p+ ring, under twice LU.b
    variable ring_space 1.0    ;# between two stacked p+ rings

    # A net's landings of a placed row or string: horizontal tracks, or
    # terminals that stand at the cell's right edge
    proc landings {item placement} {
        set result {}
        if {[dict exists $item tracks]} {
            foreach line [lines $item $placement] {
                lassign $line net x1 y x2
                lappend result [list $net $x2 $y $x1]
            }
        } else {
            foreach {net point} [dict get $item terminals] {
                lassign [at $placement {*}$point] x y
                lappend result [list $net $x $y $x]
            }
            foreach point [dict get $item dummy_terminals] {
                lassign [at $placement {*}$point] x y
                lappend result [list [dict get $item dummy_net] $x $y $x]
            }
        }
        return $result
    }

    # ITEMS bottom to top in one column from (x, y), each a generator's dict
    # and its orientation; strings stand turned so their ends face right
    proc column {items x y} {
        variable gap
        set placements {}
        foreach {item orientation} $items {
            set placement [spot $item $orientation $x $y]
            lappend placements $placement
            set y [snap [expr {[top $placement] + $gap}]]
        }
        return $placements
    }

    proc extent {placements} {
        set x1 {}
        set y1 {}
        set x2 {}
        set y2 {}
        foreach placement $placements {
            lappend x1 [dict get $placement x]
            lappend y1 [dict get $placement y]
            lappend x2 [right $placement]
            lappend y2 [top $placement]
        }
        return [list [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] \
            [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]]
    }

    # NMOS ITEMS in one column from (x, y), in p+ rings stacked one on the
    # next. A ring closes before its rows grow taller than band_height, so
    # every N+ point keeps within LU.b of a ring's arm however wide the rows.
    proc bands {name items x y clearance} {
        variable gap
        variable ring_width
        variable band_height
        variable ring_space
        set placements {}
        set rings {}
        set band {}
        set start $y
        foreach {item orientation} $items {
            set placement [spot $item $orientation $x $y]
            if {[llength $band] > 0 && [top $placement] - $start > $band_height} {
                set ring [guard_ring name ${name}_pring[llength $rings] type nmos box [extent $band] \
                    width $ring_width clearance $clearance]
                lappend rings $ring
                lassign [dict get $ring outline] - - - ring_top
                set start [snap [expr {$ring_top + $ring_space + $ring_width + $clearance}]]
                set placement [spot $item $orientation $x $start]
                set band {}
            }
            lappend placements $placement
            lappend band $placement
            set y [snap [expr {[top $placement] + $gap}]]
        }
        lappend rings [guard_ring name ${name}_pring[llength $rings] type nmos box [extent $band] \
            width $ring_width clearance $clearance]
        return [list $placements $rings]
    }

    # NMOS ITEMS and PMOS ITEMS in their rings; PORTS are pinned at the left
    # edge, and the low ends named in TIES join the net they are tied to
    proc assemble {name nitems pitems ports ties} {
        variable gap
        variable well_to_tap
        variable ring_width
        variable jumper_pitch
        set track $aitbias::track_width
        set pad $aitbias::pair_pad

        # BANDS
        # The rails' taps stand on the rings' left arms, and their pads reach
        # inside, so the rows keep more than pSD.j from the rings
        set clearance 0.50
        set inner [expr {$ring_width + $clearance}]
        lassign [bands $name $nitems $inner $inner $clearance] nplaced prings
        set pring [lindex $prings end]
        lassign [dict get $pring outline] - - - py2
        set well [rule NW.e]
        set pbottom [snap [expr {$py2 + $well_to_tap + $well + $ring_width + $clearance}]]
        set pleft [snap [expr {$well + $ring_width + $clearance}]]
        set pplaced [column $pitems $pleft $pbottom]
        set nring [guard_ring name ${name}_nring type pmos box [extent $pplaced] width $ring_width \
            clearance $clearance]

        new_cell $name
        foreach placement [list {*}$nplaced {*}$pplaced] {
            put $placement
        }
        foreach ring $prings {
            place [dict get $ring cell] 0 0
        }
        place ${name}_nring 0 0

        # LANDINGS BY NET
        set found {}
        foreach {item -} [list {*}$nitems {*}$pitems] placement [list {*}$nplaced {*}$pplaced] {
            foreach landing [landings $item $placement] {
                lassign $landing net
                if {[dict exists $ties $net]} {
                    set net [dict get $ties $net]
                    lset landing 0 $net
                }
                dict lappend found $net $landing
            }
        }

        # RINGS TAPPED BY THE RAILS ON THE LEFT ARM
        lassign [dict get $pring centre] nleft
        lassign [dict get $nring centre] pleft_arm
        set edge [snap [expr {[lindex [dict get $nring outline] 0] - 0.60}]]
        set pinned {}
        foreach landing [dict get $found VSS] {
            lassign $landing - x y x1
            if {$x != $x1} {
                wire metal2 $track [list $nleft $y] [list $x1 $y]
                aitbias::route::via $nleft $y metal1 metal2
            }
        }
        foreach landing [dict get $found VDD] {
            lassign $landing - x y x1
            if {$x != $x1 && $y > $py2} {
                wire metal2 $track [list $pleft_arm $y] [list $x1 $y]
                aitbias::route::via $pleft_arm $y metal1 metal2
            }
        }

        # JUMPERS ON METAL3, ONE A NET, RIGHT OF BOTH RINGS
        set rights [list [lindex [dict get $nring outline] 2]]
        foreach ring $prings {
            lappend rights [lindex [dict get $ring outline] 2]
        }
        set jumper_x [snap [expr {[tcl::mathfunc::max {*}$rights] + 0.60}]]
        foreach net [lsort [dict keys $found]] {
            set members [dict get $found $net]
            if {[llength $members] < 2 && $net ni $ports} {
                continue
            }
            set ys {}
            foreach landing $members {
                lassign $landing - x y
                wire metal2 $track [list $x $y] [list $jumper_x $y]
                aitbias::route::via $jumper_x $y metal2 metal3
                lappend ys $y
            }
            set ys [lsort -real $ys]
            if {[llength $ys] > 1} {
                wire metal3 $track [list $jumper_x [lindex $ys 0]] [list $jumper_x [lindex $ys end]]
            }
            set jumper_x [snap [expr {$jumper_x + $jumper_pitch}]]
        }

        # PINS ON METAL2 AT THE LEFT EDGE, ON THE FIRST TRACK OF EACH PORT
        foreach net $ports {
            foreach landing [dict get $found $net] {
                lassign $landing - x y x1
                if {$x != $x1} {
                    wire metal2 $track [list $edge $y] [list $x1 $y]
                    aitbias::route::pin $net [snap [expr {$edge + 0.10}]] $y
                    break
                }
            }
        }

        save_cell $name
        return [dict create cell $name]
    }

    proc temperature_stage {} {
        set short 0.5
        set n [list \
            [resistor_string name ts_rt w 0.5 l 10 units 14 ends {VDD T} dummy_net VSS] 270 \
            [resistor_string name ts_rc w 0.5 l 10 units 13 ends {X LOWC} dummy_net VSS] 270 \
            [mos_row name ts_copies type nmos w 1.3 l 2 pattern BBNNMMMMMMMMMMMM nets {
                B {d VC1 g OUT s VSS} N {d N1 g OUT s VSS} M {d NM g OUT s VSS}}] 0 \
            [mos_row name ts_sink type nmos w 1.3 l 4 pattern MMMMMMMMMMMM nets {M {d T g VCNL s NM}}] 0 \
            [mos_row name ts_n1c type nmos w 1.3 l 4 pattern NN nets {N {d PB g VN2 s N1}}] 0 \
            [mos_row name ts_stack type nmos w 1.3 l 2 pattern EEFF nets {
                E {d VN1 g VN1 s VSS} F {d VN2 g VN2 s VN1}}] 0 \
            [mos_row name ts_low type nmos w 0.5 l 4 pattern L nets {L {d VCNL g VCNL s VSS}}] 0 \
            [mos_row name ts_tsink type nmos w 0.5 l 2 pattern TTIIIITT nets {
                T {d XT g ITD s VSS} I {d XI g ITD s VSS}}] 0 \
            [mos_row name ts_tcas type nmos w 0.5 l 4 pattern TTTT|IIII nets {
                T {d ITD g VCNL s XT} I {d REF g VCNL s XI}}] 0 \
            [mos_row name ts_vgs type nmos w 2 l 2 pattern AAAA|BBBB nets {
                A {d Y g X s VSS} B {d Z g Y s X}}] 0 \
            [mos_row name ts_ms2 type nmos w 0.3 l 24 pattern S dummy_l $short nets {S {d DET g X s VSS}}] 0 \
            [mos_row name ts_mc type nmos w 1 l 2 pattern C dummy_l $short nets {C {d VSS g DET s VSS}}] 0 \
            [mos_row name ts_msb2 type nmos w 0.3 l 24 pattern S dummy_l $short nets {S {d DETB g VN1 s VSS}}] 0 \
            [mos_row name ts_mcb type nmos w 1 l 2 pattern C dummy_l $short nets {C {d VSS g DETB s VSS}}] 0]
        # Every point of a row wider than 20 um keeps within LU.a of the
        # ring's top or bottom arm, so the narrow rows stand in the middle
        set p [list \
            [mos_row name ts_pcopies type pmos w 2 l 2 pattern NNAAOOLL well 0.5 nets {
                N {d PN g PB s VDD} A {d PA g PB s VDD} O {d PB g PB s VDD} L {d PL g PB s VDD}}] 0 \
            [mos_row name ts_pcas type pmos w 2 l 4 pattern NN|AA|LL well 0.5 nets {
                N {d VN2 g VC1 s PN} A {d REF g VC1 s PA} L {d VCNL g VC1 s PL}}] 0 \
            [mos_row name ts_mpc type pmos w 0.5 l 8 pattern C well 0.5 nets {C {d VC1 g VC1 s VDD}}] 0 \
            [mos_row name ts_msb1 type pmos w 1 l 10 pattern S dummy_l $short well 0.5 nets {
                S {d DETB g PB s VDD}}] 0 \
            [mos_row name ts_m16 type pmos w 0.3 l 10 pattern M dummy_l $short well 0.5 nets {
                M {d P16 g T s VDD}}] 0 \
            [mos_row name ts_m16c type pmos w 0.3 l 4 pattern M well 0.5 nets {M {d ITD g VC1 s P16}}] 0 \
            [mos_row name ts_msb3 type pmos w 0.3 l 20 pattern S dummy_l $short well 0.5 nets {
                S {d VN2 g DETB s VDD}}] 0 \
            [mos_row name ts_vgsp type pmos w 4 l 4 pattern OOOOTTTTPPPTTTTOOOO|CCC well 0.5 nets {
                O {d Z g Z s VDD} T {d Y g Z s VDD} P {d P3 g Z s VDD} C {d REF g VC1 s P3}}] 0 \
            [mos_row name ts_start type pmos w 2 l 10 pattern S dummy_l $short well 0.5 nets {
                S {d DET g Z s VDD}}] 0 \
            [mos_row name ts_ms3 type pmos w 0.3 l 20 pattern S dummy_l $short well 0.5 nets {
                S {d Y g DET s VDD}}] 0]
        assemble temperature_stage $n $p {VDD VSS OUT REF VCNL} {LOWC VSS}
    }

    proc output_mirror {} {
        primitives::ringed output_mirror {type nmos w 5.2 l 4 ratio {1 4} cascode_l 4 in REF outs IREF vcas VCNL}
    }
}
