set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root tech limits.tcl]
namespace eval ::imvt::cell {}
source [file join $root magic imvt.tcl]
source [file join $root sweep sweep.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh sweep/names.tcl LIST"
    exit 2
}
if {[catch {::sweep::read_points [file join $root sweep points.txt] [lindex $argv 0]} points]} {
    puts stderr "names.tcl: $points"
    exit 1
}
set names {}
dict for {name point} $points {
    if {[dict get $point outcome] eq "drawn"} {
        lappend names $name
    }
}
puts [join $names]
