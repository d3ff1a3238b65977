# Closed substrate ring around NMOS, or well ring in NWell around PMOS

namespace eval aitbias {

    proc guard_ring {args} {
        set generator aitbias::guard_ring
        set options [options $generator {
            name <required> type <required> box <required> width 0.36 clearance 2.0
        } $args]
        dict with options {}

        # PARAMETERS
        check_name $generator $name
        check_type $generator $type
        if {[llength $box] != 4} {
            fail $generator "box = '$box' must be {x1 y1 x2 y2}"
        }
        foreach value $box {
            check_grid $generator box $value
        }
        lassign $box x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            fail $generator "box = '$box' must have x2 > x1 and y2 > y1"
        }
        check_min $generator width $width Cnt.c [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
        check_min $generator clearance $clearance pSD.j

        # GEOMETRY
        set ix1 [expr {$x1 - $clearance}]
        set iy1 [expr {$y1 - $clearance}]
        set ix2 [expr {$x2 + $clearance}]
        set iy2 [expr {$y2 + $clearance}]
        set ox1 [expr {$ix1 - $width}]
        set oy1 [expr {$iy1 - $width}]
        set ox2 [expr {$ix2 + $width}]
        set oy2 [expr {$iy2 + $width}]
        set inset [expr {($width - [rule Cnt.a]) / 2.0}]
        set sides [list \
            [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
            [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
        set centre [list [expr {$ox1 + $width / 2.0}] [expr {$oy1 + $width / 2.0}] \
            [expr {$ox2 - $width / 2.0}] [expr {$oy2 - $width / 2.0}]]

        if {$type eq "nmos"} {
            set diffusion psubdiff
            set contact psubdiffcont
            set net VSS
        } else {
            set diffusion nsubdiff
            set contact nsubdiffcont
            set net VDD
        }

        # PAINT
        new_cell $name
        if {$type eq "nmos"} {
            paint pwell $ox1 $oy1 $ox2 $oy2
            set outline [list $ox1 $oy1 $ox2 $oy2]
        } else {
            set well [rule NW.e]
            set outline [list [expr {$ox1 - $well}] [expr {$oy1 - $well}] \
                [expr {$ox2 + $well}] [expr {$oy2 + $well}]]
            paint nwell {*}$outline
        }
        foreach side $sides {
            paint $diffusion {*}$side
            paint metal1 {*}$side
        }
        lassign $centre cx1 cy1 cx2 cy2
        set half [expr {[rule Cnt.a] / 2.0}]
        foreach side [list \
            [list $cx1 $cy1 $cx2 $cy1] [list $cx1 $cy2 $cx2 $cy2] \
            [list $cx1 $cy1 $cx1 $cy2] [list $cx2 $cy1 $cx2 $cy2]] {
            lassign $side ax ay bx by
            paint $contact [expr {$ax - $half}] [expr {$ay - $half}] [expr {$bx + $half}] [expr {$by + $half}]
        }
        save_cell $name

        lassign $outline lx1 ly1 lx2 ly2
        set snapped {}
        foreach {key box} [list outline $outline inner [list $ix1 $iy1 $ix2 $iy2] \
            outer [list $ox1 $oy1 $ox2 $oy2] centre $centre] {
            dict set snapped $key [lmap value $box {snap $value}]
        }
        return [dict create cell $name net $net \
            width [snap [expr {$lx2 - $lx1}]] height [snap [expr {$ly2 - $ly1}]] {*}$snapped]
    }
}
