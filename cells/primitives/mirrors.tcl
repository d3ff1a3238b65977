# Mirror test cells of the generator library, each in its guard ring

namespace eval primitives {
    variable cells {
        nmirror_1_4_w1    {type nmos w 1.0 l 1.0 ratio {1 4} order ABBBB}
        nmirror_1_4_w2    {type nmos w 2.0 l 1.0 ratio {1 4} order ABBBB}
        ncascode_1_1_2_w1 {type nmos w 1.0 l 1.0 ratio {1 1 2} cascode_l 0.5}
        ncascode_1_1_2_w2 {type nmos w 2.0 l 1.0 ratio {1 1 2} cascode_l 0.5}
        pmirror_1_4_w1    {type pmos w 1.0 l 1.0 ratio {1 4}}
        pmirror_1_4_w2    {type pmos w 2.0 l 1.0 ratio {1 4}}
    }

    # Mirror, ring, rail taps on the ring and pins at the left edge
    proc build {name} {
        variable cells
        set parameters [dict get $cells $name]
        set type [dict get $parameters type]
        set core [aitbias::mirror name ${name}_core {*}$parameters]
        set ring [aitbias::guard_ring name ${name}_ring type $type \
            box [list 0 0 [dict get $core width] [dict get $core height]]]

        aitbias::new_cell $name
        aitbias::place ${name}_core 0 0
        aitbias::place ${name}_ring 0 0

        set edge [expr {[lindex [dict get $ring outline] 0] - 0.60}]
        set tap_x [lindex [dict get $ring centre] 0]
        set done {}
        foreach track [dict get $core tracks] {
            set net [dict get $track net]
            if {$net in $done || [string match X* $net]} {
                continue
            }
            lappend done $net
            set y [dict get $track y]
            aitbias::route::strap metal2 0.30 [list [list $edge $y] [list [dict get $track x1] $y]]
            if {$net eq [dict get $ring net]} {
                aitbias::route::via $tap_x $y metal1 metal2
            }
            aitbias::route::pin $net [expr {$edge + 0.10}] $y
        }
        aitbias::save_cell $name
        return $done
    }
}
