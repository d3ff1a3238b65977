# Build one cell: CELL from the environment, layout into build/mag and
# build/gds/raw, extracted netlist into build/spice

lappend auto_path [file join [pwd] lib]
package require aitbias
foreach script [lsort [glob cells/primitives/*.tcl cells/iref/*.tcl]] {
    source $script
}

set name [expr {[info exists env(CELL)] ? $env(CELL) : ""}]
if {[catch {
    if {$name eq ""} {
        error "CELL names no cell"
    } elseif {[dict exists $primitives::cells $name]} {
        primitives::build $name
    } elseif {[dict exists $primitives::strings $name]} {
        primitives::build_string $name
    } elseif {[dict exists $primitives::caps $name]} {
        primitives::build_cap $name
    } elseif {[info commands ::iref::$name] ne ""} {
        iref::$name
    } else {
        error "no test cell $name in cells/primitives and no generator iref::$name in cells/iref"
    }
    magic::load $name
    file mkdir build/gds/raw build/spice build/ext/$name
    magic::gds write build/gds/raw/$name.gds

    # Extraction files go to a folder of this cell's own
    set here [pwd]
    cd build/ext/$name
    magic::extract path .
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o $here/build/spice/$name.spice
    cd $here
} message]} {
    puts stderr "build $name: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
