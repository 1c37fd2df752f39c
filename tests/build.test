package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases builder]
set scratch [file join $root build tests build]

# TREES
# Each case builds in a copy of the builder's sources, with the case's netlist in place of the
# exported one.
proc tree {name cell netlist {builders {}}} {
    global root cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder magic cells] [file join $folder tech] [file join $folder build netlist]
    foreach path {magic/build.tcl magic/imvt.tcl magic/netlist.tcl tech/template.tcl} {
        file copy [file join $root $path] [file join $folder $path]
    }
    foreach path [glob -directory [file join $root magic cells] *.tcl] {
        file copy $path [file join $folder magic cells]
    }
    foreach builder $builders {
        file copy [file join $cases $builder] [file join $folder magic cells]
    }
    if {$netlist ne ""} {
        file copy [file join $cases $netlist] [file join $folder build netlist $cell.spice]
    }
    return $folder
}

# Exit status, the last line of the output and whether a GDS was written.
proc build {folder cell} {
    global env
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set status [catch {exec env IMVT_CELL=$cell IMVT_BUILD=build \
        magic -dnull -noconsole -rcfile $magicrc magic/build.tcl 2>@1} output]
    cd $here
    regsub {\n?child process exited abnormally$} $output {} output
    set last [lindex [split [string trim $output] \n] end]
    list $status $last [file exists [file join $folder build gds $cell.gds]]
}

# CLEAN BUILD
test build-clean "a clean inverter netlist builds its GDS and LEF" -body {
    set folder [tree clean imvt_f__inv_1 imvt_f__inv_1.spice]
    set outcome [build $folder imvt_f__inv_1]
    lappend outcome [file exists [file join $folder build lef imvt_f__inv_1.lef]]
} -match glob -result {0 * 1 1}

test build-nand3-clean "a clean nand3 netlist builds five sites, its ports in the schematic's order" -body {
    set folder [tree nand3_clean imvt_m__nand3_1 imvt_m__nand3_1.spice]
    set outcome [build $folder imvt_m__nand3_1]
    set handle [open [file join $folder build lef imvt_m__nand3_1.lef]]
    set lef [read $handle]
    close $handle
    regexp {SIZE (\S+) BY} $lef -> size
    lappend outcome $size [lmap {- pin} [regexp -all -inline -line {^\s*PIN (\w+)$} $lef] {set pin}]
} -match glob -result {0 * 1 2.300 {A B C VGND VNB VPB VPWR Y}}

# FAILURES
foreach {name cell netlist builders message} {
    builder_error imvt__broken_1 imvt__broken_1.spice broken.tcl
    {build.tcl: imvt__broken_1: imvt: width: imvt__broken_1 stops here on purpose, after its frame is painted}
    no_builder imvt__nokit_1 imvt__broken_1.spice {}
    {build.tcl: imvt__nokit_1: no builder for imvt__nokit_1 (magic/cells/nokit.tcl)}
    no_netlist imvt_f__inv_1 {} {}
    {build.tcl: imvt_f__inv_1: no netlist build/netlist/imvt_f__inv_1.spice for imvt_f__inv_1}
    other_subckt imvt_m__inv_1 imvt_f__inv_1.spice {}
    {build.tcl: imvt_m__inv_1: build/netlist/imvt_m__inv_1.spice: .subckt imvt_f__inv_1, not imvt_m__inv_1}
    no_drive imvt_f__inv imvt_f__inv_1.spice {}
    {build.tcl: imvt_f__inv: 'imvt_f__inv' is not a cell name of the form imvt_F__FUNCTION_DRIVE or imvt__FUNCTION_DRIVE}
    lengths imvt_f__inv_1 inv_lengths.spice {}
    {build.tcl: imvt_f__inv_1: imvt: l: imvt_f__inv_1: nfet L 0.180 and pfet L 0.150 differ, *}
    below_floor imvt_f__inv_1 inv_below_floor.spice {}
    {build.tcl: imvt_f__inv_1: imvt_f__inv_1: nfet_01v8 at W 0.380 is below its model floor *}
    four_columns imvt_f__inv_1 inv_four_columns.spice {}
    {build.tcl: imvt_f__inv_1: imvt: nf: imvt_f__inv_1 holds at most three gate columns, not 4}
    nand3_wrong_gate imvt_m__nand3_1 nand3_wrong_gate.spice {}
    {build.tcl: imvt_m__nand3_1: imvt: pull_up: imvt_m__nand3_1: 2 pfets from Y to VPWR have gate B (XMP2, XMP3), *}
    nand3_stack_fingered imvt_m__nand3_1 nand3_stack_fingered.spice {}
    {build.tcl: imvt_m__nand3_1: imvt_m__nand3_1: XMN2 has 2 fingers (nf times m) in a series chain, *li.1 plus li.3*}
    nand3_pull_up_fingered imvt_m__nand3_1 nand3_pull_up_fingered.spice {}
    {build.tcl: imvt_m__nand3_1: imvt: nf: imvt_m__nand3_1: XMP1 has 2 fingers (nf times m), *}
    nand3_pull_up_series imvt_m__nand3_1 nand3_pull_up_series.spice {}
    {build.tcl: imvt_m__nand3_1: imvt: pull_up: imvt_m__nand3_1: XMP1 leads from Y to VPWR through 2 pfets in series, *}
    nand3_two_chains imvt_m__nand3_1 nand3_two_chains.spice {}
    {build.tcl: imvt_m__nand3_1: imvt: chains: imvt_m__nand3_1: the pull-down runs in 2 chains, *}
    nand3_long imvt_m__nand3_1 nand3_long.spice {}
    {build.tcl: imvt_m__nand3_1: imvt: lefts: gates at 0.400 and 1.110 leave no contacted source or drain *licon.11*}
    nand3_pfet_wide imvt_m__nand3_1 nand3_pfet_wide.spice {}
    {build.tcl: imvt_m__nand3_1: imvt: w: imvt_m__nand3_1: pfet W 0.700 is above 0.615 um, *gate_row_edge*}
    nand3_lengths imvt_m__nand3_1 nand3_lengths.spice {}
    {build.tcl: imvt_m__nand3_1: imvt: l: imvt_m__nand3_1: pfet L 0.180 and nfet L 0.150 differ, *}
} {
    test build-$name "a build that fails ($name) exits 1 with its message and writes no GDS" -body {
        set folder [tree $name $cell $netlist $builders]
        build $folder $cell
    } -match glob -result [list 1 $message 0]
}

# SITE BUDGET
# No netlist that the primitives take draws a nand3 of one chain wider than five sites, so the
# case lowers the budget to four to see the refusal.
test build-nand3-budget "a nand3 wider than its site budget is refused with its width" -body {
    global env
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $magicrc [file join $cases nand3_budget.tcl] 2>@1]
    lsearch -inline -glob [split $output \n] "BUDGET *"
} -match glob -result {BUDGET imvt: width: imvt_m__nand3_1 needs 5 sites (2.090 um, *), over the 4 sites *}

cleanupTests
