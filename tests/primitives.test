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
    set output [exec magic -dnull -noconsole -rcfile $magicrc tests/cases/primitive_cases.tcl 2>@1]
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
    return [lindex [outcome $name] 0]
}

proc shapes {name} {
    return [lindex [outcome $name] 1]
}

# Boxes, or lists of boxes, equal to the nearest nm.
proc same {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {[llength $x] > 1 || [llength $y] > 1} {
            if {![same $x $y]} {
                return 0
            }
        } elseif {abs($x - $y) > 5e-4} {
            return 0
        }
    }
    return 1
}

proc r {name} {
    return [dict get $imvt::rule $name]
}

proc grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

# Box of a by b centred on x y.
proc centred {x y a b} {
    return [list [expr {$x - $a / 2.0}] [expr {$y - $b / 2.0}] [expr {$x + $a / 2.0}] [expr {$y + $b / 2.0}]]
}

# GUARD RING REFUSALS
test guardring-kind "an unknown kind is refused" -body {refused ring_kind kind {*'x'*}} -result 1
test guardring-w-text "a width that is no number is refused" -body {refused ring_w_text w {*'wide'*grid*}} -result 1
test guardring-h-text "a height that is no number is refused" -body {refused ring_h_text h {*'tall'*grid*}} -result 1
test guardring-w-grid "a width off the grid is refused" -body {refused ring_w_grid w *grid*} -result 1
test guardring-h-grid "a height off the grid is refused" -body {refused ring_h_grid h *grid*} -result 1
test guardring-origin "an origin off the grid is refused" -body {refused ring_origin origin *grid*} -result 1
test guardring-p-w-past "a p ring one grid step below its width floor is refused by psdm.1" \
    -body {refused ring_p_w_past w {*below psdm.1*}} -result 1
test guardring-p-h-past "a p ring one grid step below its height floor is refused by psdm.1" \
    -body {refused ring_p_h_past h {*below psdm.1*}} -result 1
test guardring-n-w-past "an n ring one grid step below its width floor is refused by nsdm.1" \
    -body {refused ring_n_w_past w {*below nsdm.1*}} -result 1
test guardring-n-h-past "an n ring one grid step below its height floor is refused by nsdm.1" \
    -body {refused ring_n_h_past h {*below nsdm.1*}} -result 1

# GUARD RINGS AT THEIR FLOORS
foreach name {ring_p_w_floor ring_p_h_floor ring_p_floor ring_n_w_floor ring_n_h_floor ring_n_floor} {
    test guardring-[string map {_ -} [string range $name 5 end]] "$name is drawn" -body [list drawn $name] -result ok
}

# GUARD RINGS FROM THE RULES
# The band is an mcon with m1.4 on both sides, on tap, li1 and met1 alike.
set band [expr {max([r licon.1], [r li.1], [r ct.1] + 2 * [r m1.4])}]
foreach {kind name origin} {p ring_p_hand {0.5 0.25} n ring_n_hand {-1 0.5}} {
    lassign $origin x0 y0
    set x1 [expr {$x0 + 3.1}]
    set y1 [expr {$y0 + 2.35}]
    set outer [grow [list $x0 $y0 $x1 $y1] $band]
    lassign $outer ox0 oy0 ox1 oy1
    set sides [list [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    set extent [expr {$kind eq "n" ? [grow $outer [r difftap.10]] : $outer}]
    set result [shapes $name]
    test guardring-$kind-kind "the $kind ring gives its kind" -body {dict get $result kind} -result $kind
    test guardring-$kind-inner "the $kind ring's opening is w by h from the origin" \
        -body [list same [dict get $result inner] [list $x0 $y0 $x1 $y1]] -result 1
    test guardring-$kind-outer "the $kind ring's tap is one band outside the opening" \
        -body [list same [dict get $result outer] $outer] -result 1
    test guardring-$kind-li1 "the $kind ring's li1 is the four sides of the band" \
        -body [list same [dict get $result li1] $sides] -result 1
    test guardring-$kind-met1 "the $kind ring's met1 is the four sides of the band" \
        -body [list same [dict get $result met1] $sides] -result 1
    test guardring-$kind-extent "the $kind ring's extent reaches difftap.10 past the tap for an n ring" \
        -body [list same [dict get $result extent] $extent] -result 1
    test guardring-$kind-cell "the $kind ring's cell is its extent" \
        -body [list same [lindex [outcome $name] 2] $extent] -result 1
}
test guardring-p-layers "a p ring is psubdiff with licon, li1, mcon and met1" -body {lindex [outcome ring_p_hand] 3} \
    -result {locali metal1 psubdiff psubdiffcont viali}
test guardring-n-layers "an n ring is nsubdiff with licon, li1, mcon and met1 in an nwell" -body {lindex [outcome ring_n_hand] 3} \
    -result {locali metal1 nsubdiff nsubdiffcont nwell viali}

# VIA REFUSALS
test via-from-met3 "a via from met3 is refused" -body {refused via_from_met3 from {*'met3'*}} -result 1
test via-from-poly "a via from poly is refused" -body {refused via_from_poly from {*'poly'*}} -result 1
test via-to-met3 "a via to met3 is refused" -body {refused via_to_met3 to {*'met3'*}} -result 1
test via-to-poly "a via to poly is refused" -body {refused via_to_poly to {*'poly'*}} -result 1
test via-same "a via from met1 to met1 is refused" -body {refused via_same to {*met1 to met1*}} -result 1
test via-down "a via from met2 down to li1 is refused" -body {refused via_down from {*met2 down to li1*}} -result 1
test via-orientation "an unknown orientation is refused" -body {refused via_orientation orientation {*'d'*}} -result 1
test via-origin "an origin that is no pair of numbers is refused" -body {refused via_origin origin *grid*} -result 1

# VIA STACKS
# Every stack in both orientations, its cell the extent, its largest pad long across x for h and
# across y for v.
foreach {stack layers} {li1_met1 {li1 met1 mcon} met1_met2 {met1 met2 via} li1_met2 {li1 met1 met2 mcon via}} {
    foreach orientation {h v} {
        set name via_${stack}_$orientation
        set label via-[string map {_ -} $stack]-$orientation
        test $label "a via $stack $orientation is drawn" -body [list drawn $name] -result ok
        test $label-keys "a via $stack $orientation gives each layer's box" -body {
            set result [shapes $name]
            lmap key [list {*}$layers extent] {dict exists $result $key}
        } -result [lrepeat [expr {[llength $layers] + 1}] 1]
        test $label-cell "a via $stack $orientation draws its extent" \
            -body {same [lindex [outcome $name] 2] [dict get [shapes $name] extent]} -result 1
        test $label-long "a via $stack $orientation has its long side across [expr {$orientation eq "h" ? "x" : "y"}]" -body {
            lassign [dict get [shapes $name] [lindex $layers [expr {$stack eq "met1_met2" ? 0 : 1}]]] x0 y0 x1 y1
            expr {($x1 - $x0 > $y1 - $y0) == ($orientation eq "h")}
        } -result 1
    }
}

# VIAS FROM THE RULES
# li1 to met2 at 1.0 0.5, h. li1 covers the mcon (ct.4) and grows across x to li.6. met1 holds
# the mcon (m1.5 across x, m1.4 across y) and the via (via.5a, via.4a), whichever is larger, and
# meets m1.6. met2 holds the via with m2.5 and m2.4.
set result [shapes via_hand]
set li_short [expr {[r ct.1] + 2 * [r ct.4]}]
set li_long [expr {max($li_short, [r li.6] / $li_short)}]
set met1_long [expr {max([r ct.1] + 2 * [r m1.5], [r via.1a] + 2 * [r via.5a])}]
set met1_short [expr {max([r ct.1] + 2 * [r m1.4], [r via.1a] + 2 * [r via.4a])}]
set met2_long [expr {[r via.1a] + 2 * [r m2.5]}]
set met2_short [expr {[r via.1a] + 2 * [r m2.4]}]
test via-hand-met1-area "the li1 to met2 via's met1 pad meets m1.6 without growing" \
    -body {expr {$met1_long * $met1_short >= [r m1.6]}} -result 1
test via-hand-li1 "the li1 pad covers the mcon and meets li.6" \
    -body {same [dict get $result li1] [centred 1.0 0.5 $li_long $li_short]} -result 1
test via-hand-met1 "the met1 pad holds the mcon and the via" \
    -body {same [dict get $result met1] [centred 1.0 0.5 $met1_long $met1_short]} -result 1
test via-hand-met2 "the met2 pad holds the via" \
    -body {same [dict get $result met2] [centred 1.0 0.5 $met2_long $met2_short]} -result 1
test via-hand-mcon "the mcon is ct.1 square" \
    -body {same [dict get $result mcon] [centred 1.0 0.5 [r ct.1] [r ct.1]]} -result 1
test via-hand-via "the via cut is via.1a square" \
    -body {same [dict get $result via] [centred 1.0 0.5 [r via.1a] [r via.1a]]} -result 1
test via-hand-extent "the extent is the li1 pad across x and the met1 pad across y" \
    -body {same [dict get $result extent] [list [expr {1.0 - $li_long / 2.0}] [expr {0.5 - $met1_short / 2.0}] \
        [expr {1.0 + $li_long / 2.0}] [expr {0.5 + $met1_short / 2.0}]]} -result 1

# li1 to met1, v: met1 holds the mcon with m1.5 across y and m1.4 across x, which falls short of
# m1.6, so it grows across y to a whole pair of grid steps.
set result [shapes via_li1_met1_v]
set short [expr {[r ct.1] + 2 * [r m1.4]}]
set long [expr {2 * $imvt::grid * ceil([r m1.6] / $short / (2 * $imvt::grid))}]
test via-hand-grown "the li1 to met1 via's met1 pad below m1.6 grows across y" \
    -body {expr {([r ct.1] + 2 * [r m1.5]) * $short < [r m1.6]}} -result 1
test via-hand-met1-grown "the grown met1 pad meets m1.6" \
    -body {same [dict get $result met1] [centred 0 0 $short $long]} -result 1

cleanupTests
