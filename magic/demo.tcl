# Draws the sweep's demonstration cell with the library's nand3 builder from its exported netlist
# into IMVT_BUILD/sweep/LIST, with its LEF and a note of what set its width.

proc main {} {
    global env
    foreach name {IMVT_SWEEP_LIST IMVT_BUILD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    source sweep/setup.tcl
    source magic/netlist.tcl
    source magic/cells/nand3.tcl
    set cell [dict get $::sweep::demo name]
    set folder [file normalize [file join $env(IMVT_BUILD) sweep $env(IMVT_SWEEP_LIST)]]
    set netlist [::imvt::netlist::read [file join $folder netlist $cell.spice] $cell]

    set scratch [file join $folder tmp_demo]
    file delete -force $scratch
    file mkdir $scratch [file join $folder gds] [file join $folder lef]
    set top [pwd]
    cd $scratch
    load $cell -silent
    set figures [::imvt::cell::nand3 $cell 1 [dict get $netlist devices] [dict get $netlist ports]]
    ::imvt::write_hints
    gds write $cell.gds
    lef write $cell.lef
    cd $top
    foreach {kind ext} {gds gds lef lef} {
        file rename -force [file join $scratch $cell.$ext] [file join $folder $kind $cell.$ext]
    }
    file delete -force $scratch
    ::sweep::write [file join $folder demo.txt] "$figures\n"
}

# Magic's quit ends the process with status 0 before any later exit, so an error leaves by exit.
if {[catch main message]} {
    puts stderr "demo.tcl: $message"
    exit 1
}
quit -noprompt
