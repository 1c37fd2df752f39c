set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root tech limits.tcl]
namespace eval ::imvt::cell {}
source [file join $root magic imvt.tcl]
source [file join $root sweep sweep.tcl]
