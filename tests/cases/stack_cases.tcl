source tech/template.tcl
namespace eval ::imvt::cell {}
source magic/imvt.tcl

# One line per case: CASE name ok {result} or CASE name error {message}
set lvt nfet_01v8_lvt
set nom nfet_01v8
set fast pfet_01v8
set slow pfet_01v8_hvt
set cases [list \
    polarity {stack x nfet_01v8 0.42 0.15 1} \
    types_empty {stack n {} 0.42 0.15 1} \
    types_unknown {stack n nfet_01v8_hvt 0.42 0.15 1} \
    types_polarity [list stack n [list $lvt $fast] 0.42 0.15 1] \
    chains_zero {stack n nfet_01v8 0.42 0.15 0} \
    chains_text {stack n nfet_01v8 0.42 0.15 two} \
    w_special_past {stack n nfet_01v8 0.355 0.15 1} \
    w_special_floor {stack n nfet_01v8 0.36 0.15 1} \
    w_lvt_past [list stack n [list $lvt $nom] 0.415 0.15 1] \
    w_lvt_floor [list stack n [list $lvt $nom] 0.42 0.15 1] \
    w_lvt_wide {stack n nfet_01v8_lvt 0.425 0.15 1} \
    w_nom_widest {stack n nfet_01v8 0.555 0.15 1} \
    w_nom_wide {stack n nfet_01v8 0.56 0.15 1} \
    w_hvt_widest {stack p pfet_01v8_hvt 0.48 0.15 1} \
    w_hvt_wide {stack p pfet_01v8_hvt 0.485 0.15 1} \
    w_pfet_wide {stack p pfet_01v8 0.62 0.15 1} \
    l_short {stack p pfet_01v8 0.42 0.145 1} \
    l_special {stack n {nfet_01v8 nfet_01v8} 0.36 0.18 1} \
    origin {stack n nfet_01v8 0.42 0.15 1 {0.0025 0}} \
    llh [list stack n [list $lvt $lvt $nom] 0.42 0.15 1 {0.5 0}] \
    hlh [list stack n [list $nom $lvt $nom] 0.42 0.15 1] \
    llh_two [list stack n [list $lvt $lvt $nom] 0.42 0.15 2] \
    llh_three [list stack n [list $lvt $lvt $nom] 0.42 0.15 3] \
    p_mixed [list stack p [list $fast $slow $fast] 0.42 0.15 1] \
    long [list stack n [list $lvt $lvt] 0.42 0.5 1] \
    parallel_close [list parallel $fast 0.42 0.15 {0.265 0.69}] \
    parallel_contacted [list parallel $fast 0.42 0.15 {0.265 0.695}] \
    parallel_first [list parallel $fast 0.42 0.15 {0.27 0.75}] \
]

set index 0
dict for {name arguments} $cases {
    load case[incr index] -silent
    if {[catch {imvt::[lindex $arguments 0] {*}[lrange $arguments 1 end]} result]} {
        puts [list CASE $name error $result]
        continue
    }
    puts [list CASE $name ok $result]
}

# Pads against other poly, and band pieces against the side edges
proc probe {name script} {
    load probe_$name -silent
    if {[catch {uplevel #0 $script} result]} {
        puts [list CASE $name error $result]
    } else {
        puts [list CASE $name ok $result]
    }
}
probe pad_near {imvt::check_pads {{A {0 0 0.27 0.33}}} {{B {0.475 0 0.625 0.33}}}}
probe pad_clear {imvt::check_pads {{A {0 0 0.27 0.33}}} {{B {0.48 0 0.63 0.33}}}}
probe pad_corner_near {imvt::check_pads {{A {0 0 0.27 0.33}}} {{B {0.45 -0.605 0.6 -0.105}}}}
probe pad_corner_clear {imvt::check_pads {{A {0 0 0.27 0.33}}} {{B {0.455 -0.605 0.605 -0.105}}}}
probe pad_same_net {imvt::check_pads {{A {0 0 0.27 0.33}}} {{A {0.3 0 0.45 0.33}}}}
probe edge_near {imvt::band_edges 3.0 {{lvtn {0.37 0.19 1.0 0.97}}} {}}
probe edge_clear {imvt::band_edges 3.0 {{lvtn {0.38 0.19 1.0 0.97}}} {}}
probe edge_right_near {imvt::band_edges 3.0 {{hvtp {2.0 1.35 2.63 2.19}}} {}}
probe edge_over_gate {imvt::band_edges 3.0 {{lvtn {0.3 0.19 1.0 0.97}}} {{type nfet_01v8 implant none box {0.1 0.37 0.25 0.79}}}}
probe pin_blocked {imvt::pin_pieces {{0.86 1.025 1.03 1.355}} {{0.52 1.025 0.69 1.355} {1.2 1.025 1.37 1.355}} 1.38}
probe pin_track {imvt::pin_pieces {{0.86 1.025 1.03 1.355}} {} 1.38}
# A split column: nfet gate A and pfet gate B share x 1.0, and each takes its pad on the contact
# track opposite the other's drain side. Magic's drc is read for the rules that pads and jogs meet.
proc split_column {n_pad p_pad} {
    set nfet [imvt::fet nfet_01v8_lvt 0.42 0.15 1 none {0.66 0.37}]
    set pfet [imvt::fet pfet_01v8 0.42 0.15 1 none {0.66 1.53}]
    imvt::rect nwell 0.2 1.145 1.9 2.4
    set p_column {B {0.925 1.4 1.075 2.08}}
    set n_column {A {0.925 0.24 1.075 0.92}}
    set n [imvt::jog_pad n {0.925 0.37 1.075 0.79} $n_pad A [list $p_column]]
    set p [imvt::jog_pad p {0.925 1.53 1.075 1.95} $p_pad B \
        [list $n_column [list A [dict get $n jog]] [list A [dict get $n poly]]]]
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set rules {}
    foreach {why boxes} [drc listall why] {
        if {![regexp {LU\.|nwell\.4} $why]} {
            lappend rules $why
        }
    }
    return [list [dict get $n poly] [dict get $p poly] $rules]
}
probe split_clear {split_column 1.42 0.58}
probe jog_polarity {imvt::jog_pad x {0.925 0.37 1.075 0.79} 1.42 A {}}
probe jog_x {imvt::jog_pad n {0.925 0.37 1.075 0.79} 1.4225 A {}}
probe split_near {split_column 1.415 0.58}
probe split_p_near {split_column 1.42 0.585}
quit -noprompt
