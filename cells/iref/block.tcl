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
    variable cell_gap 2.0

    proc bbox {cell} {
        magic::load $cell
        magic::select top cell
        set box [magic::box values]
        magic::select clear
        return $box
    }

    proc iref {} {
        variable joins
        variable trunks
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
            lassign [dict get $offsets $cell] dx dy
            foreach pin [aitbias::route::pins $cell] {
                lassign $pin name px py
                if {![dict exists $mapping $name]} {
                    continue
                }
                set net [dict get $mapping $name]
                set x [snap [expr {0.60 + [lsearch $trunks $net] * $jumper_pitch}]]
                set py [snap [expr {$py + $dy}]]
                wire metal2 $track [list $x $py] [list [snap [expr {$px + $dx}]] $py]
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
        save_cell iref
        return [dict create cell iref]
    }
}
