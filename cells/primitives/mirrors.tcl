# Mirror test cells of the generator library, each in its guard ring

namespace eval primitives {
    # Three dummies at each end: with two, the reference of a 1:4 mirror sits
    # 0.059 1/um below its output in stress figure at l = 1
    variable cells {
        nmirror_1_4_w1    {type nmos w 1.0 l 1.0 ratio {1 4} dummies 3}
        nmirror_1_4_w2    {type nmos w 2.0 l 1.0 ratio {1 4} dummies 3}
        ncascode_1_1_2_w1 {type nmos w 1.0 l 1.0 ratio {1 1 2} units 4 dummies 3 cascode_l 0.5}
        ncascode_1_1_2_w2 {type nmos w 2.0 l 1.0 ratio {1 1 2} units 4 dummies 3 cascode_l 0.5}
        pmirror_1_4_w1    {type pmos w 1.0 l 1.0 ratio {1 4} dummies 3}
        pmirror_1_4_w2    {type pmos w 2.0 l 1.0 ratio {1 4} dummies 3}
    }

    variable ring_clearance 2.0
    variable ring_width 0.36

    # Clearance from the Activ to the ring, the same on every side: at least
    # RING_CLEARANCE, past the mirror's Metal1 with room for a tap pad, and
    # wide enough that the ring's NWell holds the rows' own
    proc clearance {core} {
        variable ring_clearance
        variable ring_width
        lassign [dict get $core active] ax1 ay1 ax2 ay2
        set tap_overhang [expr {($aitbias::pair_pad - $ring_width) / 2}]
        set spacing [aitbias::rule M1.b]
        set needed $ring_clearance
        lassign [dict get $core metal1] mx1 my1 mx2 my2
        foreach reach [list [expr {$ax1 - $mx1}] [expr {$ay1 - $my1}] [expr {$mx2 - $ax2}] [expr {$my2 - $ay2}]] {
            set needed [expr {max($needed, $reach + $spacing + $tap_overhang)}]
        }
        if {[llength [dict get $core well]]} {
            lassign [dict get $core well] wx1 wy1 wx2 wy2
            set beyond [expr {$ring_width + [aitbias::rule NW.e]}]
            foreach reach [list [expr {$ax1 - $wx1}] [expr {$ay1 - $wy1}] [expr {$wx2 - $ax2}] [expr {$wy2 - $ay2}]] {
                set needed [expr {max($needed, $reach - $beyond)}]
            }
        }
        return [aitbias::snap [expr {ceil($needed / 0.005 - 1e-6) * 0.005}]]
    }

    proc build {name} {
        variable cells
        return [ringed $name [dict get $cells $name]]
    }

    # Mirror, ring, rail tapped onto both sides of the ring, pins at the left
    proc ringed {name parameters} {
        variable ring_width
        set type [dict get $parameters type]
        set core [aitbias::mirror name ${name}_core {*}$parameters]
        set ring [aitbias::guard_ring name ${name}_ring type $type box [dict get $core active] \
            width $ring_width clearance [clearance $core]]

        aitbias::new_cell $name
        aitbias::place ${name}_core 0 0
        aitbias::place ${name}_ring 0 0

        set edge [expr {[lindex [dict get $ring outline] 0] - 0.60}]
        lassign [dict get $ring centre] tap_left - tap_right -
        set done {}
        foreach track [dict get $core tracks] {
            set net [dict get $track net]
            if {$net in $done || [string match X* $net]} {
                continue
            }
            lappend done $net
            set y [dict get $track y]
            set end [dict get $track x1]
            if {$net eq [dict get $ring net]} {
                set end [expr {max([dict get $track x2], $tap_right)}]
                aitbias::route::via $tap_left $y metal1 metal2
                aitbias::route::via $tap_right $y metal1 metal2
            }
            aitbias::route::strap metal2 0.30 [list [list $edge $y] [list $end $y]]
            aitbias::route::pin $net [expr {$edge + 0.10}] $y
        }
        aitbias::save_cell $name
        return $core
    }
}
