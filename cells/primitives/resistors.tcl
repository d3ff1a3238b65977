# Resistor string test cells of the generator library, each in its guard ring

namespace eval primitives {
    variable strings {
        rstring_20k {w 0.5 l 9.46 units 4}
        rstring_50k {w 1.0 l 19.075 units 10 taps {3 T1 6 T2}}
    }

    # String, ring, dummies tied to the ring, ends and taps brought out
    # on Metal2 to the nearer edge
    proc build_string {name} {
        variable strings
        set core [aitbias::resistor_string name ${name}_core {*}[dict get $strings $name]]
        set ring [aitbias::guard_ring name ${name}_ring type nmos \
            box [dict get $core bodies] clearance [dict get $core ring_clearance]]

        aitbias::new_cell $name
        aitbias::place ${name}_core 0 0
        aitbias::place ${name}_ring 0 0

        lassign [dict get $ring outline] x1 y1 x2 y2
        lassign [dict get $ring centre] cx1 cy1 cx2 cy2
        set middle [expr {[dict get $core height] / 2.0}]
        set nets {}
        dict for {net point} [dict get $core terminals] {
            lassign $point x y
            if {$y < $middle} {
                set edge [expr {$y1 - 0.60}]
                set label [expr {$edge + 0.10}]
            } else {
                set edge [expr {$y2 + 0.60}]
                set label [expr {$edge - 0.10}]
            }
            aitbias::route::strap metal2 0.30 [list $point [list $x $edge]]
            aitbias::route::pin $net $x $label
            lappend nets $net
        }

        # Left dummy to the ring and on to the pin, right dummy to the ring
        lassign [dict get $core dummy_terminals] left right
        set edge [expr {$x1 - 0.60}]
        set y [lindex $left 1]
        aitbias::route::strap metal2 0.30 [list [list $edge $y] $left]
        aitbias::route::via $cx1 $y metal1 metal2
        aitbias::route::strap metal2 0.30 [list $right [list $cx2 [lindex $right 1]]]
        aitbias::route::via $cx2 [lindex $right 1] metal1 metal2
        aitbias::route::pin [dict get $ring net] [expr {$edge + 0.10}] $y
        lappend nets [dict get $ring net]

        aitbias::save_cell $name
        return $nets
    }
}
