package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tech/template.tcl

# One Magic run evaluates every case.
proc run_cases {} {
    global env
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $magicrc tests/cases/stack_cases.tcl 2>@1]
    set results [dict create]
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "CASE"} {
            dict set results [lindex $line 1] [lrange $line 2 end]
        }
    }
    return $results
}
set results [run_cases]

proc outcome {name} {
    global results
    if {![dict exists $results $name]} {
        return [list missing "missing case $name"]
    }
    return [dict get $results $name]
}

proc refused {name parameter pattern} {
    lassign [outcome $name] status message
    return [expr {$status eq "error" && [string match "imvt: $parameter: *" $message] && [string match $pattern $message]}]
}

proc drawn {name} {
    lassign [outcome $name] status result
    if {$status ne "ok"} {
        error "$name: $result"
    }
    return $result
}

proc gates {name key} {
    lmap gate [dict get [drawn $name] gates] {dict get $gate $key}
}

# Gaps between neighbouring gates, left to right
proc gaps {name} {
    set gates [dict get [drawn $name] gates]
    lmap gate [lrange $gates 0 end-1] next [lrange $gates 1 end] {
        format %.3f [expr {[dict get $next x0] - [dict get $gate x1]}]
    }
}

proc pitches {name} {
    set pads [dict get [drawn $name] pads]
    lmap pad [lrange $pads 0 end-1] next [lrange $pads 1 end] {
        format %.3f [expr {[dict get $next x] - [dict get $pad x]}]
    }
}

# REFUSALS
foreach {name parameter pattern} {
    polarity polarity {*unknown polarity 'x'*}
    types_empty types {*at least one device type*}
    types_unknown types {*unknown device type 'nfet_01v8_hvt'*}
    types_polarity types {*pfet_01v8 is a pfet, in a stack of polarity n*}
    chains_zero chains {*at least 1*}
    chains_text chains {*'two'*at least 1*}
    w_special_past w {*W 0.355 is below difftap.2*}
    w_lvt_past w {*below 0.42 um, where nfet_01v8_lvt has no model*}
    w_lvt_wide w {*above 0.420 um, the widest nfet_01v8_lvt finger*implant_gate_row_edge*}
    w_nom_wide w {*above 0.555 um, the widest nfet_01v8 finger*gate_row_edge*}
    w_hvt_wide w {*above 0.480 um, the widest pfet_01v8_hvt finger*}
    w_pfet_wide w {*above 0.615 um, the widest pfet_01v8 finger*}
    l_short l {*below poly.1a*}
    l_special l {*above 0.175 um, the model range of special_nfet_01v8*}
    origin origin {*not two numbers on the 0.005 um grid*}
    parallel_close lefts {*no contacted source or drain*licon.11*}
    parallel_first lefts {*first gate at 0.27*0.265*}
    pad_near pad {*0.2050 um from poly of B*poly.2*}
    pad_corner_near pad {*0.2084 um from poly of B*poly.2*}
    jog_polarity polarity {*unknown polarity 'x'*}
    jog_x x {*pad x '1.4225' is not a number on the 0.005 um grid*}
    split_near pad {*pad of A*0.2099 um from poly of B*poly.2*}
    split_p_near pad {*pad of B*0.2052 um from poly of A at 0.925 0.865 1.555 1.015*poly.2*}
    edge_over_gate band {*drawn to the side edge (lvtn.2) at 0.000 0.190 1.000 0.970 covers the nfet_01v8 gate*}
    pin_blocked pin {*reaches no li1 track crossing*li.3*}
} {
    test stack-refused-$name "refused on $parameter: $name" -body [list refused $name $parameter $pattern] -result 1
}

# FLOORS AND CEILINGS
test stack-special-floor "nfet_01v8 at W 0.36 is drawn as special_nfet_01v8" -body {
    list [dict get [drawn w_special_floor] types] [gates w_special_floor layer]
} -result {special_nfet_01v8 scnfet}

foreach name {w_lvt_floor w_nom_widest w_hvt_widest} {
    test stack-drawn-$name "drawn at its floor or the row's widest finger: $name" -body {
        dict get [drawn $name] w
    } -result [dict get {w_lvt_floor 0.42 w_nom_widest 0.555 w_hvt_widest 0.48} $name]
}

# SPACING
# Contacted gates of L 0.15 sit 0.48 um apart (pad 0.27 plus poly.2), so 0.33 um of diffusion
# lies between them. A change of threshold takes lvtn.3b (0.415) in an nfet stack and hvtp.4
# (0.36) in a pfet stack, and at L 0.5 poly.2 alone sets the gap.
test stack-llh-gaps "LLH: pad pitch between the fast gates, lvtn.3b at the change" -body {
    list [gaps llh] [pitches llh] [gates llh x0]
} -result {{0.330 0.415} {0.480 0.565} {0.765 1.245 1.810}}

test stack-hlh-gaps "HLH: lvtn.3b on both sides of the fast gate" -body {
    gaps hlh
} -result {0.415 0.415}

test stack-p-gaps "pfet_01v8, pfet_01v8_hvt, pfet_01v8: hvtp.4 on both sides of the slow gate" -body {
    gaps p_mixed
} -result {0.360 0.360}

test stack-long-gaps "L 0.5: poly.2 between gates, pads centred on them" -body {
    list [gaps long] [pitches long]
} -result {0.210 0.710}

# BANDS
# The LVTN piece reaches lvtn.4b (0.18) past the fast gates and spans the template's band.
test stack-llh-band "LLH: one LVTN piece over the two fast gates only" -body {
    dict get [drawn llh] bands
} -result {{lvtn {0.585 0.190 1.575 0.970}}}

test stack-hlh-band "HLH: the LVTN piece covers the middle gate only" -body {
    dict get [drawn hlh] bands
} -result {{lvtn {0.650 0.190 1.160 0.970}}}

test stack-p-band "a pfet stack's HVTP piece covers its slow gate with hvtp.5" -body {
    dict get [drawn p_mixed] bands
} -result {{hvtp {0.595 1.350 1.105 2.190}}}

test stack-two-bands "LLH in two chains: an LVTN piece for each chain's fast gates" -body {
    lmap band [dict get [drawn llh_two] bands] {lindex $band 0}
} -result {lvtn lvtn}

# CHAINS
# Odd chains mirror even ones, so neighbouring chains share a contact and the gates beside it
# share a pad.
test stack-two-order "two chains: positions from the left, and a shared pad at the rail" -body {
    set result [drawn llh_two]
    list [gates llh_two position] [lmap pad [dict get $result pads] {dict get $pad position}] \
        [lmap terminal [dict get $result terminals] {dict get $terminal net}]
} -result {{0 1 2 2 1 0} {0 1 2 1 0} {output rail output}}

test stack-three-order "three chains: shared pads at the rail and at the inner output" -body {
    set result [drawn llh_three]
    list [gates llh_three chain] [lmap pad [dict get $result pads] {dict get $pad position}] \
        [lmap terminal [dict get $result terminals] {dict get $terminal net}]
} -result {{0 0 0 1 1 1 2 2 2} {0 1 2 1 0 1 2} {output rail output rail}}

test stack-shared-gap "gates beside a shared contact keep a contacted middle (0.28 um)" -body {
    lindex [gaps llh_two] 2
} -result 0.280

# PROBES
test stack-pad-clear "a pad exactly poly.2 from other poly is taken, along and corner to corner" -body {
    list [lindex [outcome pad_clear] 0] [lindex [outcome pad_corner_clear] 0] [lindex [outcome pad_same_net] 0]
} -result {ok ok ok}

test stack-edge-near "a piece 0.37 um from the left edge is drawn to it" -body {
    drawn edge_near
} -result {{lvtn {0.000 0.190 1.000 0.970}}}

test stack-edge-clear "a piece lvtn.2 from the edge stays as drawn" -body {
    drawn edge_clear
} -result {{lvtn {0.380 0.190 1.000 0.970}}}

test stack-edge-right "an HVTP piece 0.37 um from the right edge is drawn to it" -body {
    drawn edge_right_near
} -result {{hvtp {2.000 1.350 3.000 2.190}}}

test stack-pin-track "an input piece grows to the nearest li1 track" -body {
    drawn pin_track
} -result {{0.860 1.025 1.235 1.355}}

# SPLIT COLUMNS
# nfet gate A and pfet gate B share one column at x 1.0. A's pad sits 0.42 um to the right, the
# clearance from B's end cap, and B's pad 0.42 um to the left, where it keeps poly.2 from A's jog.
test stack-split-clear "split-column pads opposite the drains, clean in Magic's full rules" -body {
    drawn split_clear
} -result {{1.285 0.865 1.555 1.355} {0.445 1.025 0.715 1.455} {}}

test stack-parallel "parallel gates need a contacted middle between them" -body {
    lmap terminal [dict get [drawn parallel_contacted] terminals] {dict get $terminal x}
} -result {0.125 0.555 0.985}

# DEMONSTRATION CELL
# magic/demo.tcl draws from the netlist it finds in IMVT_BUILD, and a netlist whose pull-down
# is no stack or whose pull-up is no group of one type stops it with exit 1 and no GDS.
proc demo {case} {
    global env root
    set build [file join $root build tests demo $case]
    file delete -force $build
    file mkdir [file join $build sweep ci netlist]
    file copy [file join $root tests cases demo $case.spice] [file join $build sweep ci netlist demo_nand3_llh.spice]
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec env IMVT_SWEEP_LIST=ci IMVT_BUILD=$build \
        magic -dnull -noconsole -rcfile $magicrc magic/demo.tcl 2>@1} output]
    set errors [lsearch -all -inline -glob [split $output \n] demo.tcl:*]
    list $status [file exists [file join $build sweep ci gds demo_nand3_llh.gds]] $errors
}

test stack-demo-good "the demonstration cell builds from a grouped netlist" -body {
    lrange [demo good] 0 1
} -result {0 1}

foreach {case pattern} {
    ungrouped {*demo_nand3_llh: XM2 leads back to Y*}
    fingered {*demo_nand3_llh: XM2 has 2 fingers*series chain*li.1 plus li.3*}
    pfet_types {*demo_nand3_llh: the parallel pfets differ in type*}
} {
    test stack-demo-$case "a netlist that the builder cannot take stops it: $case" -body {
        lassign [demo $case] status gds errors
        list $status $gds [string match $pattern $errors]
    } -result {1 0 1}
}

cleanupTests
