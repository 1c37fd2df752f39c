source tech/template.tcl
namespace eval ::imvt::cell {}
source magic/imvt.tcl

set cases {
    unknown_type      {nfet_01v8_hvt 0.42 0.15 1 none}
    lvt_below_floor   {nfet_01v8_lvt 0.41 0.15 1 none}
    lvt_at_floor      {nfet_01v8_lvt 0.42 0.15 1 none}
    length_below      {pfet_01v8 0.42 0.14 1 none}
    length_at_floor   {pfet_01v8 0.42 0.15 1 none}
    fingers_zero      {nfet_01v8 0.42 0.15 0 none}
    fingers_text      {nfet_01v8 0.42 0.15 two none}
    share_unknown     {nfet_01v8 0.42 0.15 1 top}
    share_both        {nfet_01v8 0.42 0.15 2 both}
    width_off_grid    {nfet_01v8 0.4225 0.15 1 none}
    special_width     {nfet_01v8 0.40 0.15 1 none}
    special_floor     {nfet_01v8 0.36 0.15 1 none}
    special_below     {nfet_01v8 0.355 0.15 1 none}
    special_long      {nfet_01v8 0.40 0.18 1 none}
    special_long_ok   {nfet_01v8 0.40 0.175 1 none}
    pfet_below        {pfet_01v8 0.415 0.15 1 none}
    hvt_below         {pfet_01v8_hvt 0.415 0.15 1 none}
    hvt_two           {pfet_01v8_hvt 0.48 0.15 2 none}
}

# The library's own points come from the test as a dict of name and arguments.
if {[info exists env(IMVT_POINTS)]} {
    set cases [dict merge $cases $env(IMVT_POINTS)]
}

# One line per case, CASE name ok {type nf gates w} or CASE name error {message}
set index 0
dict for {name arguments} $cases {
    load case[incr index] -silent
    if {[catch {imvt::fet {*}$arguments} result]} {
        puts [list CASE $name error $result]
    } else {
        puts [list CASE $name ok [list [dict get $result type] [dict get $result nf] [llength [dict get $result gates]] [dict get $result w]]]
    }
}
quit -noprompt
