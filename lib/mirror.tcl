# Current mirror from a ratio list, in common centroid with end dummies and
# an optional cascode row

namespace eval aitbias {

    variable device_letters {A B C E F G H I J K L M N O P Q R S T U V W X Y Z}
    variable stress_spread 0.05       ;# 1/um between the devices of a row
    variable centroid_share 0.25      ;# of the finger pitch
    variable orders_searched 20000
    variable unit_steps {2 4 8}       ;# fingers a unit tried when not given
    variable dummy_bound 8            ;# most end dummies tried when not given

    # Every distinct arrangement of a multiset of letters, in sorted order
    proc arrangements {counts} {
        set letters [lsort [dict keys $counts]]
        set total [tcl::mathop::+ {*}[dict values $counts]]
        if {$total == 0} {
            return [list ""]
        }
        set result {}
        foreach letter $letters {
            if {[dict get $counts $letter] == 0} {
                continue
            }
            set rest $counts
            dict incr rest $letter -1
            foreach tail [arrangements $rest] {
                lappend result $letter$tail
            }
        }
        return $result
    }

    proc arrangement_count {counts} {
        set count 1.0
        set placed 0
        foreach value [dict values $counts] {
            for {set index 1} {$index <= $value} {incr index} {
                incr placed
                set count [expr {$count * $placed / $index}]
            }
        }
        return $count
    }

    # Finger order that spreads every device's units over the row: unit j of
    # a device with r units sits at (j + 1/2) / r of the row
    proc spread_units {ratio units {letters ""}} {
        variable device_letters
        if {$letters eq ""} {
            set letters [lrange $device_letters 0 [llength $ratio]-1]
        }
        set total [tcl::mathop::+ {*}$ratio]
        set places {}
        foreach count $ratio letter $letters {
            for {set unit 0} {$unit < $count} {incr unit} {
                lappend places [list [expr {($unit + 0.5) * $total / $count}] $letter]
            }
        }
        set order ""
        foreach place [lsort -real -index 0 $places] {
            append order [string repeat [lindex $place 1] $units]
        }
        return $order
    }

    # Mean stress figure of each device in one island of equal fingers of
    # length L, with DUMMIES at each end
    proc order_stress {order l dummies} {
        set end [expr {[rule Cnt.c] + [rule Cnt.a] + [rule Cnt.f]}]
        set pitch [expr {$l + 2 * [rule Cnt.f] + [rule Cnt.a]}]
        set count [expr {[string length $order] + 2 * $dummies}]
        set length [expr {2 * $end + $count * $l + ($count - 1) * ($pitch - $l)}]
        set figures [dict create]
        foreach letter [split $order ""] index [lsearch -all [split $order ""] *] {
            set sa [expr {$end + ($index + $dummies) * $pitch}]
            dict lappend figures $letter [stress $sa [expr {$length - $sa - $l}] $l]
        }
        set means [dict create]
        dict for {letter values} $figures {
            dict set means $letter [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
        return $means
    }

    proc spread {values} {
        return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    }

    # Finger order mirrored about the row centre, so that every device has
    # its centroid there. Fingers go in pairs of one device, source, drain,
    # source, so the row needs no break; one device may hold a lone finger
    # at the centre, where it pairs with its image. Of all such orders the one
    # with the least spread of stress figure wins.
    proc centroid_order {generator ratio units l dummies letters} {
        variable orders_searched
        set pairs [dict create]
        set centre ""
        set odd {}
        foreach count $ratio letter $letters {
            set fingers [expr {$count * $units}]
            if {$fingers % 2} {
                fail $generator "ratio = '$ratio' with units $units: device $letter has $fingers fingers, and a mirrored order needs an even count; give an even number of units"
            }
            set half [expr {$fingers / 2}]
            dict set pairs $letter [expr {$half / 2}]
            if {$half % 2} {
                lappend odd $letter
            }
        }
        if {[llength $odd] > 1} {
            fail $generator "ratio = '$ratio' with units $units: devices [join $odd { and }] each need the row centre for an odd unit, so no common-centroid order without diffusion breaks exists; give units [expr {2 * $units}]"
        }
        set centre [lindex $odd 0]

        if {[arrangement_count $pairs] <= $orders_searched} {
            set halves [arrangements $pairs]
        } else {
            set counts {}
            set names {}
            dict for {letter count} $pairs {
                if {$count} {
                    lappend counts $count
                    lappend names $letter
                }
            }
            set halves [list [spread_units $counts 1 $names]]
        }
        set best ""
        foreach half $halves {
            set doubled ""
            foreach letter [split $half ""] {
                append doubled $letter$letter
            }
            append doubled $centre
            set order $doubled[string reverse $doubled]
            set figure [spread [dict values [order_stress $order $l $dummies]]]
            if {$best eq "" || $figure < $best - 1e-12} {
                set best $figure
                set chosen $order
            }
        }
        return $chosen
    }

    # The order with a break after every pair of one device, so that each
    # island of a row of separate sources is alike
    proc paired_islands {order} {
        set result ""
        set run 0
        set previous ""
        foreach letter [split $order ""] {
            if {$previous ne "" && ($letter ne $previous || $run == 2)} {
                append result |
                set run 0
            }
            append result $letter
            incr run
            set previous $letter
        }
        return $result
    }

    # Refusal of a row whose devices differ in stress or centroid, judged in
    # the order of KEYS
    proc check_row {generator row label {keys {stress centroid}}} {
        variable stress_spread
        variable centroid_share
        set devices [dict get $row devices]
        foreach key $keys {
            set values {}
            dict for {letter device} $devices {
                lappend values [dict get $device $key] $letter
            }
            set sorted [lsort -real -stride 2 -index 0 $values]
            lassign [lrange $sorted 0 1] low low_letter
            lassign [lrange $sorted end-1 end] high high_letter
            set difference [expr {$high - $low}]
            if {$key eq "stress" && $difference > $stress_spread + 1e-9} {
                return "$label: mean stress figure of $high_letter is [format %.4f $high] and of $low_letter [format %.4f $low] 1/um, [format %.4f $difference] apart, over $stress_spread 1/um (more end dummies bring them closer)"
            }
            set limit [expr {$centroid_share * [dict get $row pitch]}]
            if {$key eq "centroid" && $difference > $limit + 1e-9} {
                return "$label: centroid of $high_letter lies at [format %.4f $high] um and of $low_letter at [format %.4f $low] um, [format %.4f $difference] um apart, over a quarter of the [dict get $row pitch] um finger pitch"
            }
        }
        return ""
    }

    # A current mirror. Without UNITS, the fewest fingers a unit of
    # UNIT_STEPS that draw the ratio; without DUMMIES, the fewest end dummies
    # from 2 to DUMMY_BOUND that bring the row within the stress limit. A value
    # the caller gives is used as given.
    proc mirror {args} {
        variable device_letters
        variable unit_steps
        variable dummy_bound
        variable track_pitch
        variable track_width
        variable pair_pad
        set generator aitbias::mirror
        set options [options $generator {
            name <required> type <required> w <required> l <required> ratio <required>
            units "" order "" dummies "" cascode_l "" in IN outs "" rail "" vcas VCAS
        } $args]
        dict with options {}

        # PARAMETERS
        check_name $generator $name
        check_type $generator $type
        check_min $generator w $w Act.a
        check_min $generator l $l [expr {$type eq "nmos" ? "Gat.a1" : "Gat.a2"}]
        if {$cascode_l ne ""} {
            check_min $generator cascode_l $cascode_l [expr {$type eq "nmos" ? "Gat.a1" : "Gat.a2"}]
        }
        if {[catch {llength $ratio} size] || $size < 2 || $size > [llength $device_letters]} {
            fail $generator "ratio = '$ratio' needs a reference and at least one output"
        }
        foreach value $ratio {
            if {![string is integer -strict $value] || $value < 1} {
                fail $generator "ratio = '$ratio': every entry must be a whole number of at least 1"
            }
        }
        if {$units ne ""} {
            check_count $generator units $units
        }
        if {$dummies ne ""} {
            check_count $generator dummies $dummies 0
        }
        set letters [lrange $device_letters 0 [llength $ratio]-1]
        if {$rail eq ""} {
            set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
        }
        if {$outs eq ""} {
            if {[llength $ratio] == 2} {
                set outs OUT
            } else {
                for {set index 1} {$index < [llength $ratio]} {incr index} {
                    lappend outs OUT$index
                }
            }
        }
        if {[llength $outs] != [llength $ratio] - 1} {
            fail $generator "outs = '$outs' must name [expr {[llength $ratio] - 1}] outputs"
        }
        foreach net [list $in $rail $vcas {*}$outs] {
            check_net $generator net $net
        }
        set contacted [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]
        check_min $generator w $w Cnt.c $contacted
        # Units and dummies to try, the least first
        set unit_choices [list $units]
        if {$units eq "" && $order ne ""} {
            # A given order fixes the units: the first step whose finger
            # counts it holds, or the first step, which refuses it below
            set unit_choices [list [lindex $unit_steps 0]]
            foreach step $unit_steps {
                set fits 1
                foreach count $ratio letter $letters {
                    if {[regexp -all $letter $order] != $count * $step} {
                        set fits 0
                    }
                }
                if {$fits} {
                    set unit_choices [list $step]
                    break
                }
            }
        } elseif {$units eq ""} {
            set unit_choices $unit_steps
        }
        set dummy_choices [list $dummies]
        if {$dummies eq ""} {
            set dummy_choices {}
            for {set count 2} {$count <= $dummy_bound} {incr count} {
                lappend dummy_choices $count
            }
        }
        if {$order ne ""} {
            set units [lindex $unit_choices 0]
            foreach count $ratio letter $letters {
                set found [regexp -all $letter $order]
                if {$found != $count * $units} {
                    fail $generator "order = '$order' has $found fingers of $letter, the ratio asks for [expr {$count * $units}]"
                }
            }
            if {![regexp "^\[[join $letters {}]\]+\$" $order]} {
                fail $generator "order = '$order' has a letter outside [join $letters {, }]"
            }
        }
        set given_order $order

        # DEVICES
        set drains [list $in {*}$outs]
        set lower {}
        set upper {}
        foreach letter $letters drain $drains {
            if {$cascode_l eq ""} {
                dict set lower $letter [dict create d $drain g $in s $rail]
            } else {
                dict set lower $letter [dict create d X$letter g $in s $rail]
                dict set upper $letter [dict create d $drain g $vcas s X$letter]
            }
        }

        # ROWS, for each choice of units and dummies until one is drawn. The
        # cascode row has a source of its own for every device, so each
        # pair stands in an island of its own with a dummy at each end
        set tried {}
        foreach units $unit_choices {
            set problem ""
            set last ""
            foreach dummies $dummy_choices {
                set order $given_order
                if {$order eq ""} {
                    if {[catch {centroid_order $generator $ratio $units $l $dummies $letters} result failure]} {
                        if {[dict get $failure -errorcode] ne {AITBIAS PARAM}} {
                            return -options $failure $result
                        }
                        set problem [string range $result [string length "$generator: "] end]
                        break
                    }
                    set order $result
                }
                set rows [list [mos_row name ${name}_row type $type w $w l $l pattern $order \
                    nets $lower dummies $dummies]]
                set labels [list "row"]
                if {$cascode_l ne ""} {
                    lappend rows [mos_row name ${name}_cascode type $type w $w l $cascode_l \
                        pattern [paired_islands $order] nets $upper dummies 1]
                    lappend labels "cascode row"
                }
                set problem ""
                set centred 1
                foreach row $rows label $labels {
                    set problem [check_row $generator $row $label]
                    if {$problem ne ""} {
                        set centred [expr {[check_row $generator $row $label centroid] eq ""}]
                        break
                    }
                }
                if {$problem eq ""} {
                    break
                }
                foreach made $rows {
                    drop_cell [dict get $made cell]
                }
                set last $dummies
                # End dummies move no centroid, so only a stress figure
                # is tried with more of them
                if {!$centred} {
                    break
                }
            }
            if {$problem eq ""} {
                break
            }
            if {$last eq ""} {
                lappend tried "units $units: $problem"
            } elseif {!$centred} {
                lappend tried "units $units with $last dummies: $problem"
            } else {
                set range [lindex $dummy_choices 0]
                if {$last != $range} {
                    append range " to $last"
                }
                lappend tried "units $units with $range dummies (with $last, $problem)"
            }
        }
        if {$problem ne ""} {
            if {[llength $unit_choices] == 1 && ($last eq "" || !$centred || [llength $dummy_choices] == 1)} {
                fail $generator $problem
            }
            fail $generator "no choice of units and dummies draws ratio '$ratio' at l = $l; tried [join $tried {; }]"
        }

        # PLACE ROWS
        new_cell $name
        set y 0.0
        set row_width 0.0
        set tracks {}
        set actives {}
        set metals {}
        set wells {}
        set summaries {}
        foreach row $rows label $labels {
            place [dict get $row cell] 0 $y
            foreach track [dict get $row tracks] {
                dict set track y [snap [expr {[dict get $track y] + $y}]]
                lappend tracks $track
            }
            foreach {key list} {active actives metal1 metals well wells} {
                if {[llength [dict get $row $key]]} {
                    lassign [dict get $row $key] x1 y1 x2 y2
                    lappend $list [list $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]]
                }
            }
            set stresses {}
            set centroids {}
            dict for {letter device} [dict get $row devices] {
                lappend stresses [dict get $device stress]
                lappend centroids [dict get $device centroid]
            }
            lappend summaries [dict create label $label pattern [dict get $row pattern] \
                devices [dict get $row devices] pitch [dict get $row pitch] \
                stress_spread [format %.4f [spread $stresses]] \
                centroid_spread [format %.4f [spread $centroids]]]
            set row_width [expr {max($row_width, [dict get $row width])}]
            set y [expr {$y + [dict get $row height] + $track_width}]
        }
        set height [expr {$y - $track_width}]

        # JOIN TRACKS OF ONE NET
        # Jumpers stand a via pad and a Metal3 space apart
        set jumper_pitch 0.80
        set jumper_x [expr {$row_width + 0.50}]
        set width $row_width
        set nets {}
        foreach track $tracks {
            if {[dict get $track net] ni $nets} {
                lappend nets [dict get $track net]
            }
        }
        foreach net $nets {
            set members {}
            set ys {}
            foreach track $tracks {
                if {[dict get $track net] eq $net} {
                    lappend members $track
                    lappend ys [dict get $track y]
                }
            }
            if {[llength $members] < 2} {
                continue
            }
            foreach track $members {
                set ty [dict get $track y]
                route::strap metal2 $track_width [list [list [dict get $track x2] $ty] [list $jumper_x $ty]]
                route::via $jumper_x $ty metal2 metal3
            }
            set ys [lsort -real $ys]
            route::strap metal3 $track_width [list [list $jumper_x [lindex $ys 0]] [list $jumper_x [lindex $ys end]]]
            set reach($net) [snap [expr {$jumper_x + $pair_pad / 2}]]
            set width $reach($net)
            set jumper_x [expr {$jumper_x + $jumper_pitch}]
        }
        set extended {}
        foreach track $tracks {
            if {[info exists reach([dict get $track net])]} {
                dict set track x2 $reach([dict get $track net])
            }
            lappend extended $track
        }
        save_cell $name

        set boxes [dict create well {}]
        foreach key {active metal1 well} list [list $actives $metals $wells] {
            if {![llength $list]} {
                continue
            }
            set xs {}
            set ys {}
            foreach box $list {
                lappend xs [lindex $box 0] [lindex $box 2]
                lappend ys [lindex $box 1] [lindex $box 3]
            }
            dict set boxes $key [lmap value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {snap $value}]
        }
        return [dict create cell $name width [snap $width] height [snap $height] \
            tracks $extended nets $nets order $order units $units dummies $dummies pattern [dict get [lindex $rows 0] pattern] \
            rows $summaries {*}$boxes]
    }
}
