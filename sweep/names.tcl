source [file join [file dirname [file normalize [info script]]] setup.tcl]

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
