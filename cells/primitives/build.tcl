# Build one primitive test cell: CELL from the environment, layout into
# build/mag and build/gds/raw, extracted netlist into build/spice

lappend auto_path [file join [pwd] lib]
package require aitbias
source cells/primitives/mirrors.tcl
source cells/primitives/resistors.tcl

if {[catch {
    set name $env(CELL)
    if {[dict exists $primitives::strings $name]} {
        primitives::build_string $name
    } else {
        primitives::build $name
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
    puts stderr "build $env(CELL): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
