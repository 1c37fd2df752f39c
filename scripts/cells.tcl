source [file join [file dirname [info script]] .. tech limits.tcl]

if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/cells.tcl signoff/NAME.toml ..."
    exit 2
}
set cells {}
foreach path $argv {
    if {[catch {limits::cells $path} listed]} {
        puts stderr "cells: $listed"
        exit 1
    }
    foreach cell $listed {
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
}
puts [join $cells]
