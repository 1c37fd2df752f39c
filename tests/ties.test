package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests ties]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "PYTHON_EXE is not set"}]
set script [file join $root scripts ties.py]

# HELPERS
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

proc ties {folder args} {
    global python script
    run $python $script --gds-dir $folder {*}$args
}

# Exit status and the rules reported for the cell, each once
proc findings {cell} {
    global cases
    lassign [ties $cases $cell] status output
    set rules {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\S+): } $line -> name rule] && $name eq $cell} {
            lappend rules $rule
        }
    }
    list $status [lsort -unique $rules]
}

proc message {pattern status output} {
    list $status [regexp -- $pattern $output]
}

# CASES
file delete -force $cases
set generated [run $python [file join $root tests cases ties_cases.py] $cases]

test ties-generator {the generator writes every case} -body {
    set generated
} -result {0 {}}

foreach {case status rules description} {
    tap_clean 0 {} {tap drawn like imvt__tap_1}
    labels_on_li1 0 {} {rail labels on li1 instead of met1}
    tap_in_subcell 0 {} {clean tap placed inside a wrapper cell}
    no_tap 0 {} {cell without a tap}
    ptap_vpwr 1 ptap.tie {ptap li1 run up to the VPWR rail}
    ntap_vgnd 1 ntap.tie {ntap li1 run down to the VGND rail}
    ptap_both_rails 1 {ntap.short ptap.short} {ptap li1 run to both rails}
    ptap_no_licon 1 ptap.open {ptap without its licon}
    ptap_signal 1 ptap.tie {ptap reaching only a signal label}
    ptap_li1_touch 0 {} {ptap li1 ending on the edge of the VGND rail li1}
    ptap_li1_short1 1 ptap.open {ptap li1 one grid step short of the VGND rail li1}
    ntap_li1_touch 0 {} {ntap li1 ending on the edge of the VPWR rail li1}
    ntap_li1_short1 1 ntap.open {ntap li1 one grid step short of the VPWR rail li1}
    ntap_nsdm_edge 0 {} {NSDM piece starting at the ntap bottom}
    ntap_nsdm_high1 1 tap.type {NSDM piece one grid step above the ntap bottom}
    vgnd_label_edge 0 {} {VGND label on the bottom edge of its rail}
    vgnd_label_off1 1 ptap.open {VGND label one grid step below its rail}
} {
    test ties-$case $description -body [list findings $case] -result [list $status $rules]
}

test ties-message {the finding names the wrong rail and the tap's place} -body {
    lindex [ties $cases ptap_vpwr] 1
} -result [join {
    {ptap_vpwr ptap.tie: ptap reaches VPWR instead of VGND at (0.145, 0.315) to (0.315, 0.730)}
    {ties: 1 cells, 1 findings}
} \n]

# Expected nets, as read off the template's drawing of imvt__tap_1
test ties-tap-nets {the clean tap's ptap lies on VGND and its ntap on VPWR} -body {
    ties $cases --verbose tap_clean
} -result [list 0 [join {
    {tap_clean ntap reaches VPWR at (0.145, 1.650) to (0.315, 2.065)}
    {tap_clean ptap reaches VGND at (0.145, 0.315) to (0.315, 0.730)}
    {ties: 1 cells, 0 findings}
} \n]]

test ties-summary {findings of several cells are counted on the last line} -body {
    lassign [ties $cases tap_clean ptap_both_rails ntap_vgnd] status output
    list $status [lindex [split $output \n] end]
} -result {1 {ties: 3 cells, 3 findings}}

# Unreadable inputs
foreach {case pattern description} {
    garbled {garbled error: GDS .*garbled.gds is not readable} {GDS of random bytes}
    truncated {truncated error: GDS .*truncated.gds is not readable} {GDS cut in half}
    no_top_cell {no_top_cell error: GDS .*no_top_cell.gds has no top cell no_top_cell} {GDS without the named top cell}
    missing {missing error: GDS .*missing.gds: no such file} {no GDS}
} {
    test ties-$case $description -body {
        message $pattern {*}[ties $cases $case]
    } -result {2 1}
}

test ties-unreadable-among-clean {one unreadable cell fails a run of clean cells} -body {
    message {1 of 2 cells could not be checked} {*}[ties $cases tap_clean garbled]
} -result {2 1}

test ties-no-cells {a run without cells fails} -body {
    lindex [ties $cases] 0
} -result 2

# LIBRARY
lassign [run make -s --no-print-directory -C $root cells] made names

test ties-cells {make cells names the library's cells} -body {
    list $made [expr {[llength $names] > 0}]
} -result {0 1}

test ties-library {every built cell of the library passes} -body {
    lassign [ties [file join $root build gds] {*}$names] status output
    list $status [lindex [split $output \n] end]
} -result [list 0 "ties: [llength $names] cells, 0 findings"]

cleanupTests
