# Layout generators for Magic on the SG13G2 kit. Lengths are in um.

package provide aitbias 0.1

namespace eval aitbias {
    variable libdir [file dirname [file normalize [info script]]]
    variable outdir build/mag
}

source [file join $aitbias::libdir rules.tcl]

namespace eval aitbias {

    # PARAMETER CHECKS

    proc fail {generator message} {
        return -code error -errorcode {AITBIAS PARAM} "$generator: $message"
    }

    proc check_number {generator name value} {
        if {![string is double -strict $value]} {
            fail $generator "$name = '$value' is not a number"
        }
    }

    proc check_grid {generator name value} {
        check_number $generator $name $value
        set steps [expr {$value / [rule grid]}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail $generator "$name = $value is off the 5 nm grid ([cite grid])"
        }
    }

    proc check_min {generator name value rulename {minimum ""}} {
        check_grid $generator $name $value
        if {$minimum eq ""} {
            set minimum [rule $rulename]
        }
        if {$value < $minimum - 1e-9} {
            fail $generator "$name = $value is under [format %g $minimum] um ([cite $rulename])"
        }
    }

    proc check_type {generator value} {
        if {$value ni {nmos pmos}} {
            fail $generator "type = '$value' must be nmos or pmos"
        }
    }

    proc check_name {generator value} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            fail $generator "name = '$value' is not a cell name (a letter, then letters, digits or _)"
        }
    }

    proc check_count {generator name value {minimum 1}} {
        if {![string is integer -strict $value] || $value < $minimum} {
            fail $generator "$name = '$value' must be a whole number of at least $minimum"
        }
    }

    # Options as a dict, with defaults, refusing unknown keys
    proc options {generator defaults arguments} {
        if {[llength $arguments] % 2} {
            fail $generator "options must come in name value pairs"
        }
        set result $defaults
        foreach {key value} $arguments {
            set key [string trimleft $key -]
            if {![dict exists $defaults $key]} {
                fail $generator "unknown option '$key' (known: [join [dict keys $defaults] {, }])"
            }
            dict set result $key $value
        }
        dict for {key value} $result {
            if {$value eq "<required>"} {
                fail $generator "option '$key' is required"
            }
        }
        return $result
    }

    # DRAWING

    proc snap {value} {
        set grid [rule grid]
        return [format %.3f [expr {round($value / $grid) * $grid}]]
    }

    proc paint {layer x1 y1 x2 y2} {
        magic::box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
        magic::paint $layer
    }

    # Magic renames a cell to its file's path when it saves it, so a cell
    # drawn again under its name is dropped under both names, and its file
    # goes too, since an old file would be read back and painted over
    proc drop_cell {name} {
        variable outdir
        foreach known [list $name [file join [file normalize $outdir] $name]] {
            if {$known in [magic::cellname list allcells]} {
                magic::cellname delete $known
            }
        }
        file delete [file join $outdir $name.mag]
    }

    proc new_cell {name} {
        drop_cell $name
        dict unset route::pins $name
        magic::load $name -silent
        magic::box values 0 0 0 0
    }

    proc save_cell {name} {
        variable outdir
        file mkdir $outdir
        if {[file normalize $outdir] ni [magic::path search]} {
            magic::path search +[file normalize $outdir]
        }
        magic::select top cell
        magic::save [file join $outdir $name.mag]
    }

    # Place CELL with its origin at (x, y) in the edit cell
    proc place {cell x y} {
        magic::box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        magic::getcell $cell child 0 0
    }
}

source [file join $aitbias::libdir route.tcl]
source [file join $aitbias::libdir mos_row.tcl]
source [file join $aitbias::libdir mirror.tcl]
source [file join $aitbias::libdir guard_ring.tcl]
source [file join $aitbias::libdir resistor_string.tcl]
source [file join $aitbias::libdir tap_strap.tcl]
source [file join $aitbias::libdir cap_array.tcl]
