# Array of cap_cmim units in rows and columns on one Metal5 bottom plate

namespace eval aitbias {

    # The MIM contact, and with it the top plate, stands this far inside
    # each MIM, as the kit's own Magic generator draws it (cap_surround)
    variable mim_inset 0.20

    proc cap_array {args} {
        variable mim_inset
        set generator aitbias::cap_array
        set options [options $generator {
            name <required> w <required> l <required> rows <required> columns <required>
            space "" top TOP bottom BOT
        } $args]
        dict with options {}

        # PARAMETERS
        check_name $generator $name
        set plate [expr {max([rule TM1.a], [rule TV1.a] + 2 * [rule MIM.d])}]
        set narrowest [expr {$plate + 2 * $mim_inset}]
        foreach {key value} [list w $w l $l] {
            check_min $generator $key $value MIM.a
            if {$value < $narrowest - 1e-9} {
                fail $generator "$key = $value is under [format %g $narrowest] um, the narrowest MIM whose top plate,\
                    [format %g $mim_inset] um inside it, is [format %g $plate] um wide ([cite TM1.a])"
            }
        }
        if {$w * $l > [rule MIM.g] + 1e-6} {
            fail $generator "w = $w and l = $l make a MIM of [format %g [expr {$w * $l}]] um2,\
                over [format %g [rule MIM.g]] um2 ([cite MIM.g])"
        }
        check_count $generator rows $rows
        check_count $generator columns $columns
        set closest [expr {[rule TM1.b] - 2 * $mim_inset}]
        if {$space eq ""} {
            set space $closest
        }
        check_min $generator space $space MIM.b
        if {$space < $closest - 1e-9} {
            fail $generator "space = $space is under [format %g $closest] um, where the top plates of neighbours,\
                [format %g $mim_inset] um inside their MIMs, stand [format %g [rule TM1.b]] um apart ([cite TM1.b])"
        }
        check_net $generator top $top
        check_net $generator bottom $bottom
        if {$top eq $bottom} {
            fail $generator "top = bottom = $top: the plates need two nets"
        }

        # GEOMETRY
        # Integer arguments are made real, since expr divides integers
        # without a remainder
        set w [expr {double($w)}]
        set l [expr {double($l)}]
        set space [expr {double($space)}]
        set margin [rule MIM.c]
        set bar [rule TM1.a]
        set strap [rule TM1.a]
        set pitch_x [expr {$w + $space}]
        set pitch_y [expr {$l + $space}]
        set width [expr {2 * $margin + $columns * $w + ($columns - 1) * $space}]
        set mim_bottom [expr {$bar + $margin}]
        set mim_top [expr {$mim_bottom + $rows * $l + ($rows - 1) * $space}]
        set plate_top [expr {$mim_top + $margin}]

        # The top bar keeps TM1.b from the top row's plates and MIM.e from
        # its MIMs; the first is the larger, so it stands clear of the
        # Metal5 as well
        set bar_gap [expr {max([rule MIM.e], [rule TM1.b] - $mim_inset)}]
        set bar_bottom [expr {$mim_top + $bar_gap}]
        set height [expr {$bar_bottom + $bar}]

        # A strap runs up the middle of each column's plates, on the grid
        # step left of the middle where the plate is an odd count of steps
        set grid [rule grid]
        set plate_width [expr {$w - 2 * $mim_inset}]
        set strap_offset [expr {$mim_inset + floor(($plate_width - $strap) / 2.0 / $grid + 1e-6) * $grid}]

        # PAINT
        new_cell $name
        paint metal5 0 0 $width $plate_top
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$margin + $column * $pitch_x}]
            set strap_left [expr {$x + $strap_offset}]
            for {set row 0} {$row < $rows} {incr row} {
                set y [expr {$mim_bottom + $row * $pitch_y}]
                paint mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
                paint mimcc [expr {$x + $mim_inset}] [expr {$y + $mim_inset}] \
                    [expr {$x + $w - $mim_inset}] [expr {$y + $l - $mim_inset}]
                set next [expr {$row < $rows - 1 ? $y + $pitch_y + $mim_inset : $bar_bottom}]
                paint metal6 $strap_left [expr {$y + $l - $mim_inset}] [expr {$strap_left + $strap}] $next
            }
        }
        paint metal6 0 $bar_bottom $width $height

        set middle [snap [expr {$width / 2.0}]]
        set terminals [dict create \
            $top [list $middle [snap [expr {$bar_bottom + $bar / 2.0}]]] \
            $bottom [list $middle [snap [expr {$bar / 2.0}]]]]
        set layers [dict create $top metal6 $bottom metal5]
        dict for {net point} $terminals {
            lassign $point x y
            magic::box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
                [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
            magic::label $net c [dict get $layers $net]
            magic::port make
        }
        save_cell $name

        set bars [dict create \
            $top [lmap value [list 0 $bar_bottom $width $height] {snap $value}] \
            $bottom [lmap value [list 0 0 $width $bar] {snap $value}]]
        return [dict create cell $name width [snap $width] height [snap $height] \
            terminals $terminals layers $layers bars $bars units [expr {$rows * $columns}] \
            pitch [list [snap $pitch_x] [snap $pitch_y]] \
            mims [lmap value [list $margin $mim_bottom [expr {$width - $margin}] $mim_top] {snap $value}]]
    }
}
