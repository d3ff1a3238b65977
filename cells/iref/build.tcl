# Build one cell of the reference block: CELL from the environment, layout
# into build/mag and build/gds/raw, extracted netlist into build/spice

lappend auto_path [file join [pwd] lib]
package require aitbias

set name [expr {[info exists env(CELL)] ? $env(CELL) : ""}]
if {[catch {
    if {$name eq ""} {
        error "CELL names no cell"
    }
    foreach script [lsort [glob cells/iref/*.tcl]] {
        if {[file tail $script] ne "build.tcl"} {
            source $script
        }
    }
    if {[info commands ::iref::$name] eq ""} {
        error "no generator iref::$name in cells/iref"
    }
    iref::$name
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
