# Rows of the block's devices drawn without routing, one cell a row, for the area study

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require aitbias

namespace eval rows {
    namespace path ::aitbias

    # MATCHED GROUPS
    # Each group shares one common-centroid row, the reference first. A
    # mirror group's members share gate and source; a row group is drawn as
    # a mos_row with its own nets, so its devices may differ in source.
    variable groups {
        loop1_pair      {generator row    members {Xloop1/XM1 Xloop1/XM2}}
        loop2_pair      {generator row    members {Xloop2/XM1 Xloop2/XM2}}
        loop1_pmirror   {generator mirror members {Xloop1/XM4 Xloop1/XM3 Xloop1/XM5}}
        loop2_pmirror   {generator mirror members {Xloop2/XM4 Xloop2/XM3 Xloop2/XM5}}
        subtractor_nmd  {generator row    members {Xsubtractor/XMA Xsubtractor/XMB Xsubtractor/XMD}}
        output_mirror   {generator mirror members {Xoutput/XMA Xoutput/XMB}
                         cascode {Xoutput/XMCA Xoutput/XMCB}}
    }

    # Start-up devices, hold capacitors and M16 match nothing, so their rows
    # take short end dummies, as in the built cells
    variable short_dummies {
        Xloop1/XMS1 Xloop1/XMS2 Xloop1/XMS3 Xloop1/XMC
        Xloop2/XMS1 Xloop2/XMS2 Xloop2/XMS3 Xloop2/XMC
        Xstage/XMSB1 Xstage/XMSB2 Xstage/XMSB3 Xstage/XMCB
        Xstage/XMS1 Xstage/XMS2 Xstage/XMS3 Xstage/XMC Xstage/XM16
    }
    variable short_l 0.5
    variable group_dummies 2      ;# end dummies of a row group, the mirror's least
    variable well 0.5             ;# NWell past the gates of an unmatched PMOS row, as in the built stage
    variable gap 0.30             ;# between rows of one cell, Metal2 track to track
    variable grid 5               ;# nm
    variable letters {A B C E F G H I J K L M N O P Q R S T U V W X Y Z}
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos rppd rppd}

    variable devices [dict create]
    variable subckts [dict create]

    # SCHEMATIC

    proc problem {message} {
        return -code error -errorcode {ROWS SCHEMATIC} $message
    }

    # Cards of a netlist, continuation lines joined, comments and blank lines dropped
    proc cards {path} {
        if {![file isfile $path]} {
            problem "no such netlist: $path"
        }
        set stream [open $path]
        set text [read $stream]
        close $stream
        set result {}
        foreach line [split $text \n] number [lsearch -all [split $text \n] *] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {![llength $result]} {
                    problem "$path:[expr {$number + 1}]: continuation line with nothing before it"
                }
                lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
                continue
            }
            lappend result [list "$path:[expr {$number + 1}]" $line]
        }
        return $result
    }

    # A length such as 8u, 0.5u or 8e-6, in nm on the 5 nm grid
    proc length {where key value} {
        variable grid
        if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u?)$} $value - number unit]} {
            problem "$where: $key = '$value' is not a length"
        }
        set nm [expr {$number * ($unit ne "" ? 1e3 : 1e9)}]
        set rounded [expr {round($nm)}]
        if {abs($nm - $rounded) > 1e-6 || $rounded % $grid || $rounded <= 0} {
            problem "$where: $key = $value is not a positive length on the $grid nm grid"
        }
        return $rounded
    }

    proc append_to {subckt key item} {
        variable subckts
        set list [dict get $subckts $subckt $key]
        lappend list $item
        dict set subckts $subckt $key $list
    }

    proc read_netlist {path} {
        variable subckts
        variable models
        set current ""
        foreach card [cards $path] {
            lassign $card where line
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".include"} {
                if {[llength $words] != 2} {
                    problem "$where: cannot read: $line"
                }
                read_netlist [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
            } elseif {$head eq ".subckt"} {
                if {$current ne "" || [llength $words] < 2} {
                    problem "$where: cannot read: $line"
                }
                set current [lindex $words 1]
                dict set subckts $current [dict create ports [lrange $words 2 end] devices {} instances {}]
            } elseif {$head eq ".end" && $current eq ""} {
                break
            } elseif {$head eq ".ends"} {
                if {$current eq ""} {
                    problem "$where: .ends outside a subcircuit"
                }
                set current ""
            } elseif {[string match x* $head] && $current ne ""} {
                set index [lsearch -nocase -regexp $words {^(sg13_lv_nmos|sg13_lv_pmos|rppd)$}]
                if {$index < 0} {
                    if {[lsearch $words *=*] >= 0 || [llength $words] < 2} {
                        problem "$where: cannot read: $line"
                    }
                    append_to $current instances \
                        [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $where]
                    continue
                }
                set kind [dict get $models [string tolower [lindex $words $index]]]
                set nodes [lrange $words 1 $index-1]
                set need [expr {$kind eq "rppd" ? 3 : 4}]
                if {[llength $nodes] != $need} {
                    problem "$where: $kind needs $need nodes: $line"
                }
                set sizes [dict create ng 1]
                foreach word [lrange $words $index+1 end] {
                    if {![regexp {^([A-Za-z]+)=(\S+)$} $word - key value]} {
                        problem "$where: cannot read '$word' in: $line"
                    }
                    set key [string tolower $key]
                    if {$key in {w l}} {
                        dict set sizes $key [length $where $key $value]
                    } elseif {$key eq "ng" && $kind ne "rppd"} {
                        if {![string is integer -strict $value] || $value < 1} {
                            problem "$where: ng = '$value' is not a finger count"
                        }
                        dict set sizes ng $value
                    } else {
                        problem "$where: parameter $key is not read here: $line"
                    }
                }
                if {![dict exists $sizes w] || ![dict exists $sizes l]} {
                    problem "$where: cannot read W and L of: $line"
                }
                append_to $current devices [dict create name [lindex $words 0] kind $kind nodes $nodes \
                    w [dict get $sizes w] l [dict get $sizes l] ng [dict get $sizes ng] where $where]
            } else {
                problem "$where: cannot read: $line"
            }
        }
        if {$current ne ""} {
            problem "$path: subcircuit $current has no .ends"
        }
    }

    # Every device of SUBCKT with its nets in the block's names: a port takes
    # the net it is tied to, an inner net the instance path before its name
    proc flatten {subckt path nets {depth 0}} {
        variable subckts
        variable devices
        if {$depth > 8} {
            problem "subcircuit $subckt nests too deep"
        }
        set ports [dict get $subckts $subckt ports]
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port $net
        }
        set prefix [expr {$path eq "" ? "" : "[string map {/ _} $path]_"}]
        set rename [list apply {{map prefix net} {
            if {[dict exists $map $net]} {
                return [dict get $map $net]
            }
            return $prefix$net
        }} $map $prefix]
        foreach device [dict get $subckts $subckt devices] {
            set id [expr {$path eq "" ? "" : "$path/"}][dict get $device name]
            if {[dict exists $devices $id]} {
                problem "[dict get $device where]: device $id twice"
            }
            dict set device nodes [lmap net [dict get $device nodes] {{*}$rename $net}]
            dict set device id $id
            dict set devices $id $device
        }
        foreach instance [dict get $subckts $subckt instances] {
            lassign $instance name inner child where
            if {![dict exists $subckts $child]} {
                problem "$where: no subcircuit $child"
            }
            if {[llength $inner] != [llength [dict get $subckts $child ports]]} {
                problem "$where: $name ties [llength $inner] nets to the [llength [dict get $subckts $child ports]] ports of $child"
            }
            flatten $child [expr {$path eq "" ? "" : "$path/"}]$name \
                [lmap net $inner {{*}$rename $net}] [expr {$depth + 1}]
        }
    }

    proc device {id} {
        variable devices
        if {![dict exists $devices $id]} {
            problem "the group table names $id, which the schematic lacks"
        }
        return [dict get $devices $id]
    }

    # Terminals of a MOS device as mos_row takes them
    proc terminals {id} {
        lassign [dict get [device $id] nodes] d g s
        return [dict create d $d g $g s $s]
    }

    # SIZES

    proc gcd {a b} {
        while {$b} {
            lassign [list $b [expr {$a % $b}]] a b
        }
        return $a
    }

    proc um {nm} {
        return [format %g [expr {$nm / 1000.0}]]
    }

    proc tag {nm} {
        return [string map {. p} [um $nm]]
    }

    # Finger width of a group: the widest on the grid that divides every
    # member's W and is no wider than the narrowest finger of the schematic
    proc common_finger {ids} {
        variable grid
        set common 0
        set widest ""
        foreach id $ids {
            set item [device $id]
            set common [gcd $common [dict get $item w]]
            set finger [expr {[dict get $item w] / [dict get $item ng]}]
            set widest [expr {$widest eq "" ? $finger : min($widest, $finger)}]
        }
        for {set finger [expr {min($common, $widest)}]} {$finger >= $grid} {incr finger -1} {
            if {$common % $finger == 0 && $finger % $grid == 0} {
                return $finger
            }
        }
        return $grid
    }

    proc schematic_area {ids} {
        set total 0.0
        foreach id $ids {
            set item [device $id]
            set total [expr {$total + [dict get $item w] * [dict get $item l] / 1e6}]
        }
        return $total
    }

    # Common-centroid order with the fewest islands for devices that share
    # no strip: the device with an odd count, or else the fewest fingers, in
    # the middle, each next one half on either side
    proc nested_order {counts} {
        set odd {}
        dict for {letter count} $counts {
            if {$count % 2} {
                lappend odd $letter
            }
        }
        if {[llength $odd] > 1} {
            error "devices [join $odd { and }] both have an odd finger count, so no order has one centroid"
        }
        set sorted [lsort -integer -stride 2 -index 1 $counts]
        if {[llength $odd]} {
            set index [lsearch -exact $sorted [lindex $odd 0]]
            set sorted [list {*}[lrange $sorted $index $index+1] {*}[lreplace $sorted $index $index+1]]
        }
        set order ""
        foreach {letter count} $sorted {
            set half [string repeat $letter [expr {$count / 2}]]
            set order $half[string repeat $letter [expr {$count % 2}]]$order$half
        }
        return $order
    }

    # DRAWING

    # Members of a group in the same type and L, or the reason they are not
    proc same_kind {ids} {
        set first [device [lindex $ids 0]]
        foreach id $ids {
            set item [device $id]
            if {[dict get $item kind] eq "rppd"} {
                return "$id is a resistor"
            }
            foreach key {kind l} {
                if {[dict get $item $key] ne [dict get $first $key]} {
                    return "$id differs from [dict get $first id] in [expr {$key eq "kind" ? "type" : "L"}]"
                }
            }
        }
        return ""
    }

    # Each member takes its W over the common finger W in fingers, 1 and 8
    # fingers of 4 um for M1 and M2 of loop 1
    proc draw_row_group {name ids} {
        variable letters
        variable group_dummies
        set finger [common_finger $ids]
        set nets [dict create]
        set counts [dict create]
        foreach id $ids letter [lrange $letters 0 [llength $ids]-1] {
            dict set nets $letter [terminals $id]
            dict set counts $letter [expr {[dict get [device $id] w] / $finger}]
        }
        if {[catch {nested_order $counts} order]} {
            return -code error -errorcode {ROWS GROUP} $order
        }
        set first [device [lindex $ids 0]]
        set row [mos_row name $name type [dict get $first kind] w [um $finger] l [um [dict get $first l]] \
            pattern $order nets $nets dummies $group_dummies]
        set figures {}
        foreach id $ids letter [lrange $letters 0 [llength $ids]-1] {
            set drawn [dict get $row devices $letter]
            lappend figures "$id [dict get $drawn fingers] x [um $finger] S [dict get $drawn stress] centroid [dict get $drawn centroid]"
        }
        return [list $row "w [um $finger] pattern [dict get $row pattern]; [join $figures {; }]"]
    }

    # The ratio list is each member's W over the greatest common divisor of
    # all members' W (1 4 for 5.2 and 20.8 um). The mirror splits one ratio
    # unit into fingers, as many as the units it takes, so the finger W is
    # that divisor over its units. Its choice of units and dummies does not
    # depend on W, so a probe drawn at one finger a unit tells the units, and
    # the row is then drawn at its finger W with those units.
    proc draw_mirror_group {name ids cascode} {
        set lower [lmap id $ids {terminals $id}]
        set in [dict get [lindex $lower 0] g]
        set rail [dict get [lindex $lower 0] s]
        foreach id $ids terminal $lower {
            if {[dict get $terminal g] ne $in || [dict get $terminal s] ne $rail} {
                return -code error -errorcode {ROWS GROUP} "$id does not share gate $in and source $rail with [lindex $ids 0]"
            }
        }
        set outs {}
        set options {}
        if {[llength $cascode]} {
            if {[llength $cascode] != [llength $ids]} {
                return -code error -errorcode {ROWS GROUP} "the cascode row needs one device over each of [join $ids {, }]"
            }
            set upper [lmap id $cascode {terminals $id}]
            set vcas [dict get [lindex $upper 0] g]
            foreach id $cascode terminal $upper below $ids under $lower {
                if {[dict get $terminal g] ne $vcas || [dict get $terminal s] ne [dict get $under d]} {
                    return -code error -errorcode {ROWS GROUP} "$id is no cascode on gate $vcas over $below"
                }
                if {[dict get [device $id] w] != [dict get [device $below] w]} {
                    return -code error -errorcode {ROWS GROUP} "$id and $below differ in W, and the mirror draws them alike"
                }
                lappend outs [dict get $terminal d]
            }
            set reference [lindex $outs 0]
            set outs [lrange $outs 1 end]
            lappend options cascode_l [um [dict get [device [lindex $cascode 0]] l]] vcas $vcas
        } else {
            set reference [dict get [lindex $lower 0] d]
            foreach terminal [lrange $lower 1 end] {
                lappend outs [dict get $terminal d]
            }
        }
        if {$reference ne $in} {
            return -code error -errorcode {ROWS GROUP} "[lindex $ids 0] is no diode on $in"
        }

        set unit 0
        foreach id $ids {
            set unit [gcd $unit [dict get [device $id] w]]
        }
        set ratio [lmap id $ids {expr {[dict get [device $id] w] / $unit}}]
        set first [device [lindex $ids 0]]
        set arguments [list name $name type [dict get $first kind] l [um [dict get $first l]] ratio $ratio \
            in $in outs $outs rail $rail {*}$options]
        # A probe cell is not written out; a drawn cell is never drawn again
        # under its name, since Magic keeps a sub-cell that has a parent
        set probe [mirror {*}[lreplace $arguments 1 1 ${name}_probe] w [um $unit]]
        set units [dict get $probe units]
        set finger [expr {$unit / double($units)}]
        set made [mirror {*}$arguments w [um $finger] units $units]
        foreach id $ids letter [lrange $aitbias::device_letters 0 [llength $ids]-1] {
            set fingers [dict get [lindex [dict get $made rows] 0] devices $letter fingers]
            if {abs($fingers * $finger - [dict get [device $id] w]) > 0.5} {
                error "$name: $id is drawn as $fingers x [um $finger] um, not its W of [um [dict get [device $id] w]] um"
            }
        }
        set spreads [lmap summary [dict get $made rows] {
            format "%s S spread %s" [dict get $summary label] [dict get $summary stress_spread]}]
        return [list $made "ratio {$ratio} w [um $finger] units $units dummies [dict get $made dummies] order [dict get $made order]; [join $spreads {; }]"]
    }

    # Greedy order of a row: the next device shares a net with the last one
    # where any does, so that mos_row can merge their strips
    proc chain {ids} {
        set remaining [lsort -command {apply {{a b} {
            set ta [rows::terminals $a]
            set tb [rows::terminals $b]
            foreach key {s d} {
                set order [string compare [dict get $ta $key] [dict get $tb $key]]
                if {$order} {
                    return $order
                }
            }
            return [string compare $a $b]
        }}} $ids]
        set order [list [lindex $remaining 0]]
        set remaining [lrange $remaining 1 end]
        while {[llength $remaining]} {
            set last [terminals [lindex $order end]]
            set pick 0
            foreach id $remaining index [lsearch -all $remaining *] {
                set next [terminals $id]
                if {[dict get $next s] in [list [dict get $last s] [dict get $last d]] \
                        || [dict get $next d] in [list [dict get $last s] [dict get $last d]]} {
                    set pick $index
                    break
                }
            }
            lappend order [lindex $remaining $pick]
            set remaining [lreplace $remaining $pick $pick]
        }
        return $order
    }

    # Unmatched devices of one type and L: a mos_row for each finger W and
    # dummy length, side by side in one cell
    proc draw_type_row {name kind l ids} {
        variable short_dummies
        variable short_l
        variable well
        variable gap
        variable letters
        set parts [dict create]
        foreach id $ids {
            set item [device $id]
            set finger [expr {[dict get $item w] / [dict get $item ng]}]
            set short [expr {$id in $short_dummies}]
            dict lappend parts [list $finger $short] $id
        }
        set drawn {}
        set refused {}
        set notes {}
        foreach key [lsort -index 0 -integer [dict keys $parts]] {
            lassign $key finger short
            set members [chain [dict get $parts $key]]
            for {set start 0} {$start < [llength $members]} {incr start [llength $letters]} {
                set chunk [lrange $members $start [expr {$start + [llength $letters] - 1}]]
                set part ${name}_w[tag $finger][expr {$short ? "_short" : ""}]
                if {$start} {
                    append part _[expr {$start / [llength $letters]}]
                }
                set nets [dict create]
                set pattern ""
                foreach id $chunk letter $letters {
                    if {$id eq ""} {
                        break
                    }
                    dict set nets $letter [terminals $id]
                    append pattern [string repeat $letter [dict get [device $id] ng]]
                }
                set arguments [list name $part type $kind w [um $finger] l [um $l] pattern $pattern nets $nets]
                if {$short} {
                    lappend arguments dummy_l $short_l
                }
                if {$kind eq "pmos"} {
                    lappend arguments well $well
                }
                if {[catch {mos_row {*}$arguments} row failure]} {
                    if {[dict get $failure -errorcode] ne {AITBIAS PARAM}} {
                        return -options $failure $row
                    }
                    lappend refused [list $part $chunk $row]
                    continue
                }
                lappend drawn [list $row $chunk]
                lappend notes "$part [dict get $row pattern]"
            }
        }
        if {![llength $drawn]} {
            return [list "" {} $refused]
        }
        new_cell $name
        set x 0.0
        set members {}
        foreach entry $drawn {
            lassign $entry row chunk
            place [dict get $row cell] $x 0
            set x [expr {$x + [dict get $row width] + $gap}]
            lappend members {*}$chunk
        }
        save_cell $name
        return [list $name $members $refused [join $notes {; }]]
    }

    # RESISTOR STRINGS
    # Units in series through nets that join exactly two of their ends and
    # nothing else; each string's units in order from one end, and its end nets
    proc strings {ids} {
        variable devices
        set uses [dict create]
        dict for {id item} $devices {
            foreach net [dict get $item nodes] position [lsearch -all [dict get $item nodes] *] {
                set end [expr {[dict get $item kind] eq "rppd" && $position < 2}]
                dict lappend uses $net [list $id $end]
            }
        }
        set next [dict create]
        foreach id $ids {
            dict set next $id {}
        }
        dict for {net users} $uses {
            if {[llength $users] == 2 && [lindex $users 0 1] && [lindex $users 1 1] \
                    && [lindex $users 0 0] ne [lindex $users 1 0]} {
                lassign [lmap user $users {lindex $user 0}] a b
                dict lappend next $a [list $b $net]
                dict lappend next $b [list $a $net]
            }
        }
        set seen {}
        set result {}
        foreach id [lsort -dictionary $ids] {
            if {$id in $seen || [llength [dict get $next $id]] > 1} {
                continue
            }
            set chain [list $id]
            set links {}
            set current $id
            while {1} {
                set step [lsearch -inline -exact -index 0 -not [dict get $next $current] [lindex $chain end-1]]
                if {$step eq "" || [llength $chain] > 1 && [llength [dict get $next $current]] < 2} {
                    break
                }
                lassign $step current net
                lappend chain $current
                lappend links $net
            }
            set ends {}
            foreach unit [list [lindex $chain 0] [lindex $chain end]] {
                foreach net [lrange [dict get [device $unit] nodes] 0 1] {
                    if {$net ni $links} {
                        lappend ends $net
                        break
                    }
                }
            }
            if {[llength $chain] == 1} {
                set ends [lrange [dict get [device $id] nodes] 0 1]
            }
            lappend seen {*}$chain
            lappend result [list $chain $ends]
        }
        foreach id $ids {
            if {$id ni $seen} {
                problem "resistor $id is in a closed loop of units"
            }
        }
        return $result
    }

    # Strings of one unit size side by side, with no dummies of their own
    # and one dummy column at each end of the block. The end columns are
    # drawn as one-unit strings, the same poly and SalBlock as a dummy.
    proc draw_string_block {name strings} {
        set parts {}
        set dummy_left [resistor_string name ${name}_dummy_left w [dict get $strings w] \
            l [dict get $strings l] units 1 dummies 0 ends {DUMMY_A DUMMY_B}]
        lappend parts $dummy_left
        foreach string [dict get $strings list] index [lsearch -all [dict get $strings list] *] {
            lassign $string chain ends
            set made [resistor_string name ${name}_[expr {$index + 1}] w [dict get $strings w] \
                l [dict get $strings l] units [llength $chain] dummies 0 ends $ends]
            lappend parts $made
        }
        lappend parts [resistor_string name ${name}_dummy_right w [dict get $strings w] \
            l [dict get $strings l] units 1 dummies 0 ends {DUMMY_A DUMMY_B}]

        # Each string's first column stands one unit pitch past the last of the one before
        new_cell $name
        set x 0.0
        set pitch [dict get $dummy_left pitch]
        set columns [concat 1 [lmap string [dict get $strings list] {llength [lindex $string 0]}] 1]
        foreach part $parts count $columns {
            place [dict get $part cell] $x 0
            set x [expr {$x + $count * $pitch}]
        }
        save_cell $name
    }

    # RUN

    proc write_gds {cell folder} {
        magic::load $cell
        magic::gds write [file join $folder $cell.gds]
    }

    proc run {schematic folder} {
        variable devices
        variable groups
        variable subckts
        set devices [dict create]
        set subckts [dict create]
        read_netlist [file join $schematic iref.spice]
        if {![dict exists $subckts iref]} {
            problem "[file join $schematic iref.spice]: no subcircuit iref"
        }
        flatten iref "" [dict get $subckts iref ports]
        if {![dict size $devices]} {
            problem "$schematic: no kit device"
        }

        # Stale layouts of an earlier run would be measured with this one
        file mkdir $folder
        foreach stale [glob -nocomplain -directory $folder *.gds rows.txt] {
            file delete $stale
        }
        file delete -force [file join $folder mag]
        set aitbias::outdir [file join $folder mag]

        set placed {}
        dict for {name group} $groups {
            foreach id [concat [dict get $group members] \
                    [expr {[dict exists $group cascode] ? [dict get $group cascode] : {}}]] {
                device $id
                if {$id in $placed} {
                    problem "the group table puts $id in two groups"
                }
                lappend placed $id
            }
        }

        set manifest {}
        dict for {name group} $groups {
            set members [dict get $group members]
            set cascode [expr {[dict exists $group cascode] ? [dict get $group cascode] : {}}]
            set all [concat $members $cascode]
            set area [format %.2f [schematic_area $all]]
            set reason [same_kind $all]
            if {$reason ne ""} {
                lappend manifest [list left $name $all $area "rows.tcl: $reason"]
                continue
            }
            set generator [dict get $group generator]
            if {$generator eq "mirror"} {
                set code [catch {draw_mirror_group $name $members $cascode} result failure]
            } else {
                set code [catch {draw_row_group $name $members} result failure]
            }
            if {$code} {
                switch -- [dict get $failure -errorcode] {
                    {AITBIAS PARAM} {
                        lappend manifest [list left $name $all $area $result]
                    }
                    {ROWS GROUP} {
                        lappend manifest [list left $name $all $area "rows.tcl: $result"]
                    }
                    default {
                        return -options $failure $result
                    }
                }
                continue
            }
            lassign $result made note
            write_gds $name $folder
            lappend manifest [list group $name $all $area $note]
        }

        # Unmatched MOS devices, one cell for each type and L
        set rest [dict create]
        set resistors {}
        dict for {id item} $devices {
            if {$id in $placed} {
                continue
            }
            if {[dict get $item kind] eq "rppd"} {
                lappend resistors $id
            } else {
                dict lappend rest [list [dict get $item kind] [dict get $item l]] $id
            }
        }
        foreach key [lsort -index 1 -integer [lsort -index 0 [dict keys $rest]]] {
            lassign $key kind l
            set name ${kind}_l[tag $l]
            lassign [draw_type_row $name $kind $l [dict get $rest $key]] cell members refused note
            foreach entry $refused {
                lassign $entry part chunk message
                lappend manifest [list left $part $chunk [format %.2f [schematic_area $chunk]] $message]
            }
            if {$cell ne ""} {
                write_gds $cell $folder
                lappend manifest [list row $cell $members [format %.2f [schematic_area $members]] $note]
            }
        }

        # Strings by unit size
        set blocks [dict create]
        foreach string [strings $resistors] {
            lassign $string chain ends
            set sizes [lsort -unique [lmap id $chain {list [dict get [device $id] w] [dict get [device $id] l]}]]
            set area [format %.2f [schematic_area $chain]]
            if {[llength $sizes] > 1} {
                lappend manifest [list left string_[string map {/ _} [lindex $chain 0]] $chain $area \
                    "rows.tcl: units of unequal size in one string"]
                continue
            }
            dict lappend blocks [lindex $sizes 0] $string
        }
        foreach key [lsort -index 1 -integer [lsort -index 0 -integer [dict keys $blocks]]] {
            lassign $key w l
            set name strings_w[tag $w]_l[tag $l]
            set list [dict get $blocks $key]
            set all [concat {*}[lmap string $list {lindex $string 0}]]
            set area [format %.2f [schematic_area $all]]
            if {[catch {draw_string_block $name [dict create w [um $w] l [um $l] list $list]} message failure]} {
                if {[dict get $failure -errorcode] ne {AITBIAS PARAM}} {
                    return -options $failure $message
                }
                lappend manifest [list left $name $all $area $message]
                continue
            }
            write_gds $name $folder
            set counts [lmap string $list {llength [lindex $string 0]}]
            lappend manifest [list strings $name $all $area "string units [join $counts {, }]"]
        }

        # Every device in exactly one entry
        set listed {}
        foreach entry $manifest {
            lappend listed {*}[lindex $entry 2]
        }
        if {[lsort $listed] ne [lsort [dict keys $devices]]} {
            error "the rows hold [llength $listed] devices, the schematic [dict size $devices]"
        }

        # The list goes last, so a run that stops early leaves none
        set stream [open [file join $folder rows.txt] w]
        foreach entry $manifest {
            lassign $entry kind name members area note
            puts $stream [join [list $kind $name [join $members { }] $area $note] \t]
            puts [format "%-8s %-24s %s" $kind $name $note]
        }
        close $stream
    }
}

set schematic [expr {[info exists env(ROWS_SCHEMATIC)] ? $env(ROWS_SCHEMATIC) : "cells/iref"}]
set folder [expr {[info exists env(ROWS_OUT)] ? $env(ROWS_OUT) : [file join build rows [file tail $schematic]]}]
if {[catch {rows::run $schematic $folder} message]} {
    puts stderr "rows: $message"
    if {$::errorCode ne {ROWS SCHEMATIC}} {
        puts stderr $::errorInfo
    }
    exit 1
}
exit 0
