# The subtractor: the N mirror and the I_OUT diode in one p+ ring

namespace eval iref {
    namespace path ::aitbias

    proc subtractor {} {
        variable gap
        variable ring_width
        set track $aitbias::track_width
        set pad $aitbias::pair_pad

        # DEVICES
        set mirror [mirror name subtractor_n type nmos w 2.0 l 2.0 ratio {2 1} dummies 3 in I2 outs OUT]
        set diode [mos_row name subtractor_md type nmos w 1.3 l 2.0 pattern AA dummies 2 \
            nets {A {d OUT g OUT s SOUT}}]

        # PLACEMENT
        # The diode stands centred above the mirror
        set mirror_at [spot $mirror 0 0 0]
        set diode_x [snap [expr {([lindex [dict get $mirror active] 0] + [lindex [dict get $mirror active] 2] \
            - [lindex [dict get $diode active] 0] - [lindex [dict get $diode active] 2]) / 2.0}]]
        set diode_at [spot $diode 0 $diode_x [snap [expr {[top $mirror_at] + $gap}]]]

        set actives {}
        set metals {}
        foreach device [list $mirror $diode] placement [list $mirror_at $diode_at] {
            foreach key {active metal1} {
                lassign [dict get $device $key] x1 y1 x2 y2
                dict lappend boxes $key [list {*}[at $placement $x1 $y1] {*}[at $placement $x2 $y2]]
            }
        }
        set core [dict create well {}]
        foreach key {active metal1} {
            set xs {}
            set ys {}
            foreach box [dict get $boxes $key] {
                lappend xs [lindex $box 0] [lindex $box 2]
                lappend ys [lindex $box 1] [lindex $box 3]
            }
            dict set core $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        }
        set ring [guard_ring name subtractor_ring type nmos box [dict get $core active] \
            width $ring_width clearance [primitives::clearance $core]]

        new_cell subtractor
        put $mirror_at
        put $diode_at
        place subtractor_ring 0 0
        lassign [dict get $ring centre] tap_left - tap_right -

        # OUT JOINED ON METAL3 RIGHT OF BOTH
        set jumper_x [snap [expr {max([right $mirror_at], [right $diode_at]) + 0.50}]]
        set ys {}
        foreach device [list $mirror $diode] placement [list $mirror_at $diode_at] {
            foreach line [lines $device $placement OUT] {
                lassign $line - x1 y x2
                wire metal2 $track [list $x2 $y] [list $jumper_x $y]
                aitbias::route::via $jumper_x $y metal2 metal3
                lappend ys $y
            }
        }
        set ys [lsort -real $ys]
        wire metal3 $track [list $jumper_x [lindex $ys 0]] [list $jumper_x [lindex $ys end]]

        # PINS AT THE LEFT EDGE, VSS ONTO BOTH SIDES OF THE RING
        set edge [snap [expr {[lindex [dict get $ring outline] 0] - 0.60}]]
        foreach {device placement net} [list $mirror $mirror_at I2 $mirror $mirror_at OUT \
                $mirror $mirror_at VSS $diode $diode_at SOUT] {
            set y [track_y $device $placement $net below]
            set end [lindex [at $placement 0 0] 0]
            if {$net eq "VSS"} {
                set end $tap_right
                aitbias::route::via $tap_left $y metal1 metal2
                aitbias::route::via $tap_right $y metal1 metal2
            }
            wire metal2 $track [list $edge $y] [list $end $y]
            aitbias::route::pin $net [snap [expr {$edge + 0.10}]] $y
        }

        save_cell subtractor
        lassign [dict get $ring outline] x1 y1 x2 y2
        return [dict create cell subtractor width [snap [expr {$x2 - $edge}]] height [snap [expr {$y2 - $y1}]]]
    }
}
