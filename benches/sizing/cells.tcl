# CELL DESCRIPTIONS
# Each cell gives the range of its count on each side (fingers per input for devices in parallel,
# chains for a stack), its builder's site count as a number or a command that takes the sizing,
# and a sentence on its builder for the report. Device groups, their inputs and their order come
# from the fast flavour's exported netlist. Run on its own, this file prints the cells it
# describes.
namespace eval sizing {}

# INV_1
dict set sizing::cells inv_1 [dict create counts {n {1 3} p {1 3}} sites sizing::inverter_sites \
    about "magic/cells/inv.tcl draws each side as one device of one to three gate columns. Two\
        columns fit in three sites and a third takes a fourth."]

proc sizing::inverter_sites {sizing} {
    lassign $sizing n_count n_width p_count p_width
    set reach [::imvt::fet_length [expr {max($n_count, $p_count)}] [dict get $::imvt::device nfet_01v8 lmin]]
    set site [dict get $::imvt::row site_width]
    return [expr {int(ceil((2 * [dict get $::imvt::row diff_side_edge] + $reach) / $site - 1e-6))}]
}

# NAND3_1
# The site count is the builder's own, read from magic/cells/nand3.tcl, which defines procedures
# only, so tclsh can source it.
source [file join [file dirname [file normalize [info script]]] .. .. magic cells nand3.tcl]
dict set sizing::cells nand3_1 [dict create counts {n {1 1} p {1 1}} sites $::imvt::cell::nand3_sites \
    about "magic/cells/nand3.tcl draws one pfet column over each gate of the stack, so the pull-up\
        keeps one finger per input and the pull-down one chain, and the cell takes five sites at\
        every width."]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [dict keys $sizing::cells]
}
