source tech/template.tcl
namespace eval ::imvt::cell {}
source magic/imvt.tcl

# Floors from the rules: the select layer that Magic grows psd.5b (nsd.5b) around the tap keeps
# psdm.1 (nsdm.1) across the opening, which is wider than the other rings' spacings.
set grid $imvt::grid
set floor_p [imvt::snap [expr {[imvt::rule psdm.1] + 2 * [imvt::rule psd.5b]}]]
set floor_n [imvt::snap [expr {[imvt::rule nsdm.1] + 2 * [imvt::rule nsd.5b]}]]
set past_p [imvt::snap [expr {$floor_p - $grid}]]
set past_n [imvt::snap [expr {$floor_n - $grid}]]
set off_grid [expr {1.0 + $grid / 2.0}]
set room 2.0

set cases [list \
    ring_kind {guardring x 1.0 1.0} \
    ring_w_text {guardring p wide 1.0} \
    ring_h_text {guardring n 1.0 tall} \
    ring_w_grid [list guardring p $off_grid 1.0] \
    ring_h_grid [list guardring n 1.0 $off_grid] \
    ring_origin [list guardring p 1.0 1.0 [list $off_grid 0]] \
    ring_p_w_past [list guardring p $past_p $room] \
    ring_p_h_past [list guardring p $room $past_p] \
    ring_n_w_past [list guardring n $past_n $room] \
    ring_n_h_past [list guardring n $room $past_n] \
    ring_p_w_floor [list guardring p $floor_p $room] \
    ring_p_h_floor [list guardring p $room $floor_p] \
    ring_p_floor [list guardring p $floor_p $floor_p] \
    ring_n_w_floor [list guardring n $floor_n $room] \
    ring_n_h_floor [list guardring n $room $floor_n] \
    ring_n_floor [list guardring n $floor_n $floor_n] \
    ring_p_hand {guardring p 3.1 2.35 {0.5 0.25}} \
    ring_n_hand {guardring n 3.1 2.35 {-1 0.5}} \
    via_from_met3 {via met3 met2} \
    via_from_poly {via poly met1} \
    via_to_met3 {via li1 met3} \
    via_to_poly {via li1 poly} \
    via_same {via met1 met1} \
    via_down {via met2 li1} \
    via_orientation {via li1 met1 d} \
    via_origin {via li1 met1 h {0 x}} \
    via_li1_met1_h {via li1 met1 h} \
    via_li1_met1_v {via li1 met1 v} \
    via_met1_met2_h {via met1 met2 h} \
    via_met1_met2_v {via met1 met2 v} \
    via_li1_met2_h {via li1 met2 h} \
    via_li1_met2_v {via li1 met2 v} \
    via_hand {via li1 met2 h {1.0 0.5}} \
]

# One line per case: CASE name ok {result} {cell box} {Magic layers} or CASE name error {message}
set index 0
dict for {name arguments} $cases {
    load case[incr index] -silent
    if {[catch {imvt::[lindex $arguments 0] {*}[lrange $arguments 1 end]} result]} {
        puts [list CASE $name error $result]
        continue
    }
    select top cell
    units microns
    set bounds [box values]
    select area
    set layers [lsort [lindex [what -list] 0]]
    select clear
    puts [list CASE $name ok $result $bounds $layers]
}
quit -noprompt
