# Straight substrate or well tap with a Metal2 track along its centre

namespace eval aitbias {

    variable strap_step 2.0    ;# between Via1 pairs along a strap

    proc tap_strap {args} {
        variable pair_pad
        variable track_width
        variable strap_step
        set generator aitbias::tap_strap
        set options [options $generator {
            name <required> type <required> length <required> width 0.36
        } $args]
        dict with options {}

        # PARAMETERS
        check_name $generator $name
        check_type $generator $type
        check_min $generator width $width Cnt.c [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
        check_grid $generator length $length
        set contact_pair [expr {2 * [rule Cnt.a] + [rule Cnt.b] + 2 * [rule Cnt.c]}]
        set shortest [expr {max($contact_pair, $pair_pad)}]
        if {$length < $shortest - 1e-9} {
            fail $generator "length = $length is under [format %g $shortest] um, the shortest strap that holds\
                a pair of contacts ([format %g $contact_pair] um, Cnt.a, Cnt.b and Cnt.c, SG13G2 Layout Rules\
                section [lindex $::aitbias::rule(Cnt.a) 1]) and the Metal1 pad of its Via1 pair ([format %g $pair_pad] um)"
        }

        # GEOMETRY
        # Integer arguments are made real, since expr divides integers
        # without a remainder. A width of an odd count of grid steps puts the
        # centre line and the contacts on the grid step below the middle.
        set length [expr {double($length)}]
        set width [expr {double($width)}]
        set grid [rule grid]
        set cut [rule Cnt.a]
        set margin [expr {$type eq "pmos" ? [rule NW.e] : 0.0}]
        set cell_width [expr {$length + 2 * $margin}]
        set cell_height [expr {$width + 2 * $margin}]
        set centre [expr {$margin + floor($width / 2 / $grid + 1e-6) * $grid}]
        set cut_bottom [expr {$margin + floor(($width - $cut) / 2 / $grid + 1e-6) * $grid}]
        set cut_end [expr {($shortest - 2 * $cut - [rule Cnt.b]) / 2}]

        set pairs [expr {int(floor(($length - $pair_pad) / $strap_step + 1e-6)) + 1}]
        set span [expr {($pairs - 1) * $strap_step}]
        set first [expr {$margin + floor(($length - $span) / 2 / $grid + 1e-6) * $grid}]

        if {$type eq "nmos"} {
            set well pwell
            set diffusion psubdiff
            set contact psubdiffcont
            set net VSS
        } else {
            set well nwell
            set diffusion nsubdiff
            set contact nsubdiffcont
            set net VDD
        }

        # PAINT
        new_cell $name
        paint $well 0 0 $cell_width $cell_height
        paint $diffusion $margin $margin [expr {$margin + $length}] [expr {$margin + $width}]
        paint metal1 $margin $margin [expr {$margin + $length}] [expr {$margin + $width}]
        paint $contact [expr {$margin + $cut_end}] $cut_bottom \
            [expr {$margin + $length - $cut_end}] [expr {$cut_bottom + $cut}]
        paint metal2 0 [expr {$centre - $track_width / 2}] $cell_width [expr {$centre + $track_width / 2}]
        for {set pair 0} {$pair < $pairs} {incr pair} {
            route::via [snap [expr {$first + $pair * $strap_step}]] [snap $centre] metal1 metal2
        }
        save_cell $name

        set track [dict create net $net side strap y [snap $centre] x1 0.000 x2 [snap $cell_width]]
        return [dict create cell $name width [snap $cell_width] height [snap $cell_height] \
            tracks [list $track] net $net]
    }
}
