# Draws the clean mixed nand3 against a budget of four sites, one short of what it takes.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root tech template.tcl]
namespace eval ::imvt::cell {}
source [file join $root magic imvt.tcl]
source [file join $root magic netlist.tcl]
source [file join $root magic cells nand3.tcl]
set ::imvt::cell::nand3_sites 4

set cell imvt_m__nand3_1
set netlist [::imvt::netlist::read [file join $root tests cases builder $cell.spice] $cell]
load $cell -silent
catch {::imvt::cell::nand3 $cell 1 [dict get $netlist devices] [dict get $netlist ports]} message
puts "BUDGET $message"
quit -noprompt
