# The reference block: its five cells stacked in one column, every port
# joined on a Metal3 trunk in a channel at their left

namespace eval iref {
    namespace path ::aitbias

    # Each cell's pins onto the block's nets; a pin not listed stays inside
    variable joins {
        output_mirror     {REF REF IREF IREF VCNL VCNL VSS VSS}
        temperature_stage {VDD VDD VSS VSS OUT OUT REF REF VCNL VCNL}
        subtractor        {I2 I2 OUT OUT VSS VSS SOUT VSS}
        loop2             {VDD VDD VSS VSS I2 I2}
        loop1             {VDD VDD VSS VSS I1 OUT}
    }
    variable trunks {VDD VSS OUT I2 REF VCNL IREF}

    # Inner pins labelled in the top cell, so that a bench can read them on
    # the extracted block
    variable probes {
        loop1 {NG NG1}
        loop2 {NG NG2}
    }
    variable probe_length 1.0
    variable cell_gap 2.0

    proc bbox {cell} {
        magic::load $cell
        magic::select top cell
        set box [magic::box values]
        magic::select clear
        return $box
    }

    # Pins of a placed cell that MAPPING names, with the name each maps to
    proc placed_pins {cell mapping offsets} {
        lassign [dict get $offsets $cell] dx dy
        set found {}
        foreach pin [aitbias::route::pins $cell] {
            lassign $pin name px py
            if {[dict exists $mapping $name]} {
                lappend found [list $name [dict get $mapping $name] \
                    [snap [expr {$px + $dx}]] [snap [expr {$py + $dy}]]]
            }
        }
        return $found
    }

    proc iref {} {
        variable joins
        variable trunks
        variable probes
        variable probe_length
        variable cell_gap
        variable jumper_pitch
        set track $aitbias::track_width

        # CELLS, DRAWN AGAIN HERE SO THEIR PINS ARE KNOWN
        set boxes [dict create]
        dict for {cell -} $joins {
            $cell
            dict set boxes $cell [bbox $cell]
        }

        # PLACEMENT, BOTTOM TO TOP, RIGHT OF THE CHANNEL
        set channel [snap [expr {0.60 + [llength $trunks] * $jumper_pitch}]]
        set y 0.0
        set offsets [dict create]
        new_cell iref
        dict for {cell box} $boxes {
            lassign $box x1 y1 x2 y2
            set dx [snap [expr {$channel - $x1}]]
            set dy [snap [expr {$y - $y1}]]
            place $cell $dx $dy
            dict set offsets $cell [list $dx $dy]
            set y [expr {$y + ($y2 - $y1) + $cell_gap}]
        }

        # PINS ONTO THE TRUNKS
        set reach [dict create]
        dict for {cell mapping} $joins {
            foreach pin [placed_pins $cell $mapping $offsets] {
                lassign $pin - net px py
                set x [snap [expr {0.60 + [lsearch $trunks $net] * $jumper_pitch}]]
                wire metal2 $track [list $x $py] [list $px $py]
                aitbias::route::via $x $py metal2 metal3
                dict lappend reach $net $py
            }
        }
        foreach net $trunks {
            if {![dict exists $reach $net]} {
                error "iref::iref: no pin reaches the trunk of $net"
            }
            set ys [lsort -real [dict get $reach $net]]
            set x [snap [expr {0.60 + [lsearch $trunks $net] * $jumper_pitch}]]
            if {[llength $ys] > 1} {
                wire metal3 $track [list $x [lindex $ys 0]] [list $x [lindex $ys end]]
            }
        }

        # THE BLOCK'S PORTS ON METAL2 AT THE LEFT EDGE, ON EACH TRUNK'S LOWEST PIN
        foreach net {VDD VSS IREF} {
            set y [lindex [lsort -real [dict get $reach $net]] 0]
            set x [snap [expr {0.60 + [lsearch $trunks $net] * $jumper_pitch}]]
            wire metal2 $track [list 0.15 $y] [list $x $y]
            aitbias::route::pin $net 0.25 $y
        }

        # LOOPS' NG ON METAL2 STUBS OVER THEIR PINS
        # Each stub lies within the loop's own NG strap, so the drawn metal
        # does not change. A stub 0.05 um past the strap moved the wiring
        # capacitance by under 0.1 %, and the start-up run at ss, -20 C,
        # 1.32 V on the 1 ms ramp then stalled. The labels are nets of the
        # top schematic, not ports.
        dict for {cell mapping} $probes {
            foreach pin [placed_pins $cell $mapping $offsets] {
                lassign $pin name label x y
                set half [expr {$track / 2.0}]
                paint metal2 $x [expr {$y - $half}] [expr {$x + $probe_length}] [expr {$y + $half}]
                magic::box values ${x}um ${y}um ${x}um ${y}um
                magic::label $label c metal2
                dict unset mapping $name
            }
            if {[dict size $mapping]} {
                error "iref::iref: $cell has no pin [join [dict keys $mapping] {, }]"
            }
        }
        save_cell iref
        return [dict create cell iref]
    }
}
