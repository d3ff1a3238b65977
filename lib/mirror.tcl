# Current mirror from a ratio list, with end dummies and an optional cascode row

namespace eval aitbias {

    variable device_letters {A B C E F G H I J K L M N O P Q R S T U V W X Y Z}

    # Finger order that spreads every device's units over the row: unit j of
    # a device with r units sits at (j + 1/2) / r of the row
    proc spread_units {ratio units} {
        variable device_letters
        set total [tcl::mathop::+ {*}$ratio]
        set places {}
        foreach count $ratio letter [lrange $device_letters 0 [llength $ratio]-1] {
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

    proc mirror {args} {
        variable device_letters
        variable track_pitch
        variable track_width
        set generator aitbias::mirror
        set options [options $generator {
            name <required> type <required> w <required> l <required> ratio <required>
            units 1 order "" dummies 1 cascode_l "" in IN outs "" rail "" vcas VCAS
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
        check_count $generator units $units
        check_count $generator dummies $dummies 0
        set letters [lrange $device_letters 0 [llength $ratio]-1]
        if {$order eq ""} {
            set order [spread_units $ratio $units]
        } else {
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

        # DEVICES
        set pattern [string repeat D $dummies]$order[string repeat D $dummies]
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

        set rows [list [mos_row name ${name}_row type $type w $w l $l pattern $pattern nets $lower]]
        if {$cascode_l ne ""} {
            lappend rows [mos_row name ${name}_cascode type $type w $w l $cascode_l \
                pattern $pattern nets $upper]
        }

        # PLACE ROWS
        new_cell $name
        set y 0.0
        set row_width 0.0
        set tracks {}
        set boxes {}
        foreach row $rows {
            place [dict get $row cell] 0 $y
            foreach track [dict get $row tracks] {
                dict set track y [snap [expr {[dict get $track y] + $y}]]
                lappend tracks $track
            }
            lassign [dict get $row active] ax1 ay1 ax2 ay2
            lappend boxes [list $ax1 [expr {$ay1 + $y}] $ax2 [expr {$ay2 + $y}]]
            set row_width [expr {max($row_width, [dict get $row width])}]
            set y [expr {$y + [dict get $row height] + $track_width}]
        }
        set height [expr {$y - $track_width}]

        # JOIN TRACKS OF ONE NET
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
            set reach($net) [snap [expr {$jumper_x + 0.19}]]
            set width $reach($net)
            set jumper_x [expr {$jumper_x + $track_pitch}]
        }
        set extended {}
        foreach track $tracks {
            if {[info exists reach([dict get $track net])]} {
                dict set track x2 $reach([dict get $track net])
            }
            lappend extended $track
        }
        save_cell $name

        set xs {}
        set ys {}
        foreach box $boxes {
            lappend xs [lindex $box 0] [lindex $box 2]
            lappend ys [lindex $box 1] [lindex $box 3]
        }
        return [dict create cell $name width [snap $width] height [snap $height] \
            tracks $extended nets $nets pattern $pattern \
            active [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
    }
}
