uplevel #0 [list source [file join [file dirname [info script]] choice.tcl]]
uplevel #0 [list source [file join $::sizing::root magic netlist.tcl]]

namespace eval sizing {
    # Candidates per search family and round, and rounds per stage
    variable per_round 4
    variable fast_rounds 2
    variable other_rounds 2

    # Ratios within this step of log ratio count as one step of the search, and the candidate
    # nearest the capacitance target stands for it.
    variable ratio_step 0.01

    # The estimate of a candidate's capacitance must lie this many points inside the tolerance,
    # because the measured value decides.
    variable estimate_margin 0.5

    # Drain and source length of one finger in the kit's xschem symbols, from which ad, as, pd,
    # ps, nrd and nrs follow.
    variable diffusion_length 0.29

    # Input edges in ns. Each window holds the slowest output edge and the settling of the
    # stack's inner nodes at ss: a window of 1.2 ns moved the delay of nfet_01v8 stacks at ss by
    # 0.3% against 2 ns.
    variable start_ns 0.2
    variable window_ns 2.0

    # Against a run at 1 ps, a largest step of 5 ps moved no delay by more than 0.1 ps and no
    # capacitance by more than 0.1%, with a fifth of the time points.
    variable step_ps 5

    # ngspice's op on a deck of many cells at gmin 1e-15 needs thousands of Newton iterations
    # and ends on a wrong point where stack nodes float (supply currents of -30 nA). Each vector
    # is solved with a shunt on every node of each of these resistances, which converges in a
    # few dozen iterations, and the leakage is extrapolated to no shunt.
    variable shunts {1e14 5e13}
}

# TOPOLOGY
# Each side of a flavour from its exported netlist: devices in parallel between the output and
# the rail, one group per input with its fingers, or one stack with its inputs from the output
# and its chains. Each side also keeps the types and the finger width its schematic holds, or an
# empty width where its devices differ.
proc sizing::topology {cell path {flavour fast}} {
    set name [flavour_cell $cell $flavour]
    set netlist [imvt::netlist::read $path $name]
    set function [char::function_of $name]
    set inputs [dict get $function inputs]
    set outputs [dict keys [dict get $function outputs]]
    if {[llength $outputs] != 1} {
        error "$name: the engine sizes cells of one output, not {$outputs}"
    }
    set output [lindex $outputs 0]
    set ports [dict get $netlist ports]
    char::check_ports $name $ports $function
    set devices [dict get $netlist devices]

    set lengths [lsort -unique [lmap device $devices {dict get $device l}]]
    if {[llength $lengths] != 1} {
        error "$name: devices of L {$lengths}, where the engine keeps one L"
    }
    set topology [dict create cell $cell name $name path $path ports $ports inputs $inputs \
        output $output length [lindex $lengths 0] sides {}]

    foreach {polarity rail} {n VGND p VPWR} {
        set chains [imvt::netlist::chains $name $devices $polarity $output $rail $ports]
        set members [concat {*}$chains]
        set bulks [lsort -unique [lmap device $members {dict get $device bulk}]]
        if {[llength $bulks] != 1} {
            error "$name: ${polarity}fets on bulks {$bulks}"
        }
        set sizes [lsort -unique [lmap chain $chains {llength $chain}]]
        if {$sizes eq {1}} {
            set fingers [dict create]
            foreach device $members {
                dict incr fingers [dict get $device gate] [imvt::netlist::finger_count $device]
            }
            set gates [lmap pin $inputs {expr {[dict exists $fingers $pin] ? $pin : [continue]}}]
            if {[llength $gates] != [dict size $fingers]} {
                error "$name: ${polarity}fet gates {[dict keys $fingers]} are not all inputs of {$inputs}"
            }
            if {[llength [lsort -unique [dict values $fingers]]] != 1} {
                error "$name: ${polarity}fets in parallel with unequal fingers per input ($fingers)"
            }
            set types [lsort -unique [lmap device $members {dict get $device type}]]
            set widths [lsort -unique [lmap device $members {dict get $device w}]]
            if {[llength $types] != 1} {
                set types {}
            }
            if {[llength $widths] != 1} {
                set widths {}
            }
            set side [dict create kind parallel inputs $gates count [lindex [dict values $fingers] 0] \
                bulk [lindex $bulks 0] types $types width $widths]
        } elseif {[llength $sizes] == 1} {
            set stack [imvt::netlist::stack $name $devices $polarity $output $rail $ports]
            foreach gate [dict get $stack gates] {
                if {$gate ni $inputs} {
                    error "$name: stack gate $gate is not an input of {$inputs}"
                }
            }
            set side [dict create kind stack inputs [dict get $stack gates] count [dict get $stack chains] \
                bulk [lindex $bulks 0] types [dict get $stack types] width [dict get $stack w]]
        } else {
            error "$name: ${polarity}fet chains of lengths {$sizes} are neither all in parallel nor one stack"
        }
        dict set topology sides $polarity $side
    }
    return $topology
}

# The assignment and sizing a flavour's schematic holds, or an error naming what the engine
# cannot write as one.
proc sizing::held {topology} {
    set letters [dict create nfet_01v8_lvt L nfet_01v8 H special_nfet_01v8 H pfet_01v8 L pfet_01v8_hvt H]
    set sizing {}
    set code {}
    foreach side {n p} {
        set entry [dict get $topology sides $side]
        if {![llength [dict get $entry types]] || [dict get $entry width] eq ""} {
            error "[dict get $topology name]: its ${side}fets differ in type or width"
        }
        lappend sizing [dict get $entry count] [units [dict get $entry width]]
        dict set code $side [join [lmap type [dict get $entry types] {dict get $letters $type}] ""]
    }
    return [list "[dict get $code p]/[dict get $code n]" $sizing]
}

# Type slots of a side: one for devices in parallel, one per stack position.
proc sizing::slots {topology side} {
    set entry [dict get $topology sides $side]
    return [expr {[dict get $entry kind] eq "parallel" ? 1 : [llength [dict get $entry inputs]]}]
}

# ASSIGNMENTS
# Devices in parallel share one type, and a stack holds its fast devices nearest the output
# ("Design of Mixed Gates for Leakage Reduction", section 4.2).
proc sizing::patterns {slots} {
    set patterns {}
    for {set fast $slots} {$fast >= 0} {incr fast -1} {
        lappend patterns [string repeat L $fast][string repeat H [expr {$slots - $fast}]]
    }
    return $patterns
}

proc sizing::assignments {topology} {
    set codes {}
    foreach up [patterns [slots $topology p]] {
        foreach down [patterns [slots $topology n]] {
            lappend codes $up/$down
        }
    }
    return [code_order $codes]
}

# GATE WIDTH PER PIN
# Gate width in um that each pin drives on each side.
proc sizing::pin_widths {topology sizing} {
    lassign $sizing n_count n_width p_count p_width
    set result [dict create]
    foreach pin [dict get $topology inputs] {
        foreach {side count width} [list n $n_count $n_width p $p_count $p_width] {
            set share [llength [lsearch -all -exact [dict get $topology sides $side inputs] $pin]]
            dict set result $pin $side [expr {$share * $count * $width * $::imvt::grid}]
        }
    }
    return $result
}

# CAPACITANCE MODEL
# Each pin's capacitance as a_n Wn + a_p Wp over the gate width it drives on each side, per
# corner. The charge a pin takes over a whole edge is the difference of its gate charge between
# two DC states, so it is close to linear in W and independent of timing. Two measured
# candidates whose widths are not in proportion fit both coefficients. Fewer scale the prior.
proc sizing::fit_model {topology rows prior} {
    set model [dict create]
    foreach corner $::sizing::corners {
        foreach pin [dict get $topology inputs] {
            set sxx 0.0
            set sxy 0.0
            set syy 0.0
            set sxc 0.0
            set syc 0.0
            set points {}
            foreach row $rows {
                set widths [dict get [pin_widths $topology [dict get $row sizing]] $pin]
                set x [dict get $widths n]
                set y [dict get $widths p]
                set c [dict get $row $corner caps $pin]
                lappend points [list $x $y $c]
                set sxx [expr {$sxx + $x * $x}]
                set sxy [expr {$sxy + $x * $y}]
                set syy [expr {$syy + $y * $y}]
                set sxc [expr {$sxc + $x * $c}]
                set syc [expr {$syc + $y * $c}]
            }
            set determinant [expr {$sxx * $syy - $sxy * $sxy}]
            if {[llength $points] >= 2 && $determinant > 1e-9 * $sxx * $syy} {
                set a_n [expr {($sxc * $syy - $syc * $sxy) / $determinant}]
                set a_p [expr {($syc * $sxx - $sxc * $sxy) / $determinant}]
                if {$a_n > 0 && $a_p > 0} {
                    dict set model $corner $pin [list $a_n $a_p]
                    continue
                }
            }
            if {$prior eq ""} {
                # Without a prior every um of gate counts alike.
                set scale 0.0
                foreach point $points {
                    lassign $point x y c
                    set scale [expr {$scale + $c / ($x + $y)}]
                }
                if {![llength $points]} {
                    error "[dict get $topology name]: no candidate to fit the capacitance of $pin at $corner"
                }
                set scale [expr {$scale / [llength $points]}]
                dict set model $corner $pin [list $scale $scale]
                continue
            }
            lassign [dict get $prior $corner $pin] a_n a_p
            set scale 1.0
            if {[llength $points]} {
                set scale 0.0
                foreach point $points {
                    lassign $point x y c
                    set scale [expr {$scale + $c / ($a_n * $x + $a_p * $y)}]
                }
                set scale [expr {$scale / [llength $points]}]
            }
            dict set model $corner $pin [list [expr {$a_n * $scale}] [expr {$a_p * $scale}]]
        }
    }
    return $model
}

# Largest deviation in percent of the estimated capacitance from the target over pins and corners.
proc sizing::estimate_deviation {topology model target sizing} {
    set widths [pin_widths $topology $sizing]
    set largest 0.0
    dict for {corner pins} $target {
        dict for {pin reference} $pins {
            lassign [dict get $model $corner $pin] a_n a_p
            set estimate [expr {$a_n * [dict get $widths $pin n] + $a_p * [dict get $widths $pin p]}]
            set largest [expr {max($largest, 100.0 * abs($estimate - $reference) / $reference)}]
        }
    }
    return $largest
}

# FAMILIES
# Candidates of one assignment ordered by the ratio of pull-up to pull-down gate width, each as
# {ratio sizing deviation}. A family holds one site count and one set of kit devices, because the
# ratio does not order candidates across special_nfet_01v8 and nfet_01v8.
proc sizing::family_class {cell code sizing} {
    return [list [sites $cell $sizing] [devices $code $sizing]]
}

proc sizing::order_family {cell code members} {
    set classes [dict create]
    foreach member [lsort -real -index 0 $members] {
        dict lappend classes [family_class $cell $code [lindex $member 1]] $member
    }
    return [lsort -stride 2 -index 0 -dictionary $classes]
}

# The fast flavour of a drive-1 cell holds the pull-down at one chain or finger of its widest
# finger and varies the pull-up. Of equal ratios the fewer fingers are kept.
proc sizing::fast_family {cell code} {
    set drive [cell_drive $cell]
    if {$drive != 1} {
        error "$cell: the fast search holds the pull-down of a drive-1 cell, not drive $drive"
    }
    set types [parse_code $code]
    set counts [dict get [description $cell] counts]
    lassign [side_range [dict get $types n]] n_low n_high
    lassign [side_range [dict get $types p]] p_low p_high
    lassign [dict get $counts p] fewest most
    set members {}
    set seen [dict create]
    for {set count $fewest} {$count <= $most} {incr count} {
        for {set width $p_low} {$width <= $p_high} {incr width} {
            set sizing [list 1 $n_high $count $width]
            set key [list [sites $cell $sizing] [expr {$count * $width}]]
            if {[dict exists $seen $key]} {
                continue
            }
            dict set seen $key 1
            lappend members [list [ratio $sizing] $sizing 0.0]
        }
    }
    return [order_family $cell $code $members]
}

# Every other flavour keeps each pin's estimated capacitance within the tolerance of the fast
# pick's, less the margin. Where no sizing comes that close, the sizings within one point of the
# nearest are kept, so that the miss is measured.
proc sizing::capacitance_family {topology code model target} {
    set cell [dict get $topology cell]
    set types [parse_code $code]
    set counts [dict get [description $cell] counts]
    lassign [side_range [dict get $types n]] n_low n_high
    lassign [side_range [dict get $types p]] p_low p_high
    lassign [dict get $counts n] n_fewest n_most
    lassign [dict get $counts p] p_fewest p_most
    set all {}
    set closest 1e9
    for {set n_count $n_fewest} {$n_count <= $n_most} {incr n_count} {
        for {set p_count $p_fewest} {$p_count <= $p_most} {incr p_count} {
            for {set n_width $n_low} {$n_width <= $n_high} {incr n_width} {
                for {set p_width $p_low} {$p_width <= $p_high} {incr p_width} {
                    set sizing [list $n_count $n_width $p_count $p_width]
                    set deviation [estimate_deviation $topology $model $target $sizing]
                    set closest [expr {min($closest, $deviation)}]
                    lappend all [list [ratio $sizing] $sizing $deviation]
                }
            }
        }
    }
    set limit [expr {max($::sizing::tolerance - $::sizing::estimate_margin, $closest + 1.0)}]
    return [order_family $cell $code [lmap member $all {expr {[lindex $member 2] <= $limit ? $member : [continue]}}]]
}

proc sizing::cell_drive {cell} {
    if {![regexp {_([0-9]+)$} $cell -> drive]} {
        error "'$cell' names no drive"
    }
    return $drive
}

# The capacitance of the fast pick as the measured fast candidates estimate it: the member of the
# pick's family nearest the interpolated zero of the centring, through the capacitance model.
proc sizing::estimated_target {topology code rows model} {
    set cell [dict get $topology cell]
    set pick [pick $rows]
    set class [family_class $cell $code [dict get $pick sizing]]
    set members [dict get [fast_family $cell $code] $class]
    set points {}
    foreach row $rows {
        if {[family_class $cell $code [dict get $row sizing]] eq $class} {
            lappend points [list [ratio [dict get $row sizing]] [dict get $row centring]]
        }
    }
    lassign [bracket $points [lindex $members 0 0] [lindex $members end 0]] low high
    set zero [root $points $low $high]
    set best {}
    foreach member $members {
        set gap [expr {abs(log([lindex $member 0] / $zero))}]
        if {$best eq "" || $gap < [lindex $best 0]} {
            set best [list $gap [lindex $member 1]]
        }
    }
    set widths [pin_widths $topology [lindex $best 1]]
    set target [dict create]
    dict for {corner pins} $model {
        dict for {pin coefficients} $pins {
            lassign $coefficients a_n a_p
            dict set target $corner $pin [expr {$a_n * [dict get $widths $pin n] + $a_p * [dict get $widths $pin p]}]
        }
    }
    return $target
}

# BISECTION
# The bracket of ratios in which the centring changes sign, from measured {ratio centring}
# points. Positive centring asks for a stronger pull-up, so the bracket runs from the largest
# ratio still positive to the smallest one at or below zero.
proc sizing::bracket {points low high} {
    set above {}
    foreach point $points {
        lassign $point ratio centring
        if {$centring <= 0 && ($above eq "" || $ratio < $above)} {
            set above $ratio
        }
    }
    set below {}
    foreach point $points {
        lassign $point ratio centring
        if {$centring > 0 && ($above eq "" || $ratio < $above) && ($below eq "" || $ratio > $below)} {
            set below $ratio
        }
    }
    return [list [expr {$below eq "" ? $low : $below}] [expr {$above eq "" ? $high : $above}]]
}

# count ratios evenly spaced on a log scale from low to high.
proc sizing::spread {low high count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * pow(double($high) / $low, double($index) / max($count - 1, 1))}]
    }
    return $values
}

# Members in steps of ratio: within one step the member nearest the capacitance target stands
# for the step. A step of zero keeps every member.
proc sizing::steps {members step} {
    set result [dict create]
    foreach member $members {
        set id [expr {$step > 0 ? round(log([lindex $member 0]) / $step) : [llength [dict keys $result]]}]
        if {![dict exists $result $id] || [lindex $member 2] < [lindex [dict get $result $id] 2]} {
            dict set result $id $member
        }
    }
    return [dict values $result]
}

# The zero of the centring within the bracket, by linear interpolation in log ratio between the
# measured points at its ends, or the end that has no measured point across it.
proc sizing::root {points low high} {
    set at_low {}
    set at_high {}
    foreach point $points {
        lassign $point ratio centring
        if {$ratio == $low && $centring > 0} {
            set at_low $centring
        }
        if {$ratio == $high && $centring <= 0} {
            set at_high $centring
        }
    }
    if {$at_low eq "" && $at_high eq ""} {
        return [expr {sqrt($low * $high)}]
    }
    if {$at_high eq ""} {
        return $high
    }
    if {$at_low eq ""} {
        return $low
    }
    if {$at_low == $at_high} {
        return $low
    }
    set share [expr {$at_low / ($at_low - $at_high)}]
    return [expr {exp(log($low) + $share * (log($high) - log($low)))}]
}

# The next candidates of one family, at most per_round steps that hold no measured candidate:
# spread over the whole family in the first round, and after that the steps strictly inside the
# bracket nearest the interpolated zero. measured: {ratio centring sizing} of the family so far.
proc sizing::next_candidates {members measured first step} {
    if {![llength $members]} {
        return {}
    }
    set members [lsort -real -index 0 $members]
    set low [lindex $members 0 0]
    set high [lindex $members end 0]
    set measured_ratios [lmap point $measured {lindex $point 0}]
    set open {}
    foreach member [steps $members $step] {
        set taken 0
        foreach ratio $measured_ratios {
            if {$step > 0 ? abs(log([lindex $member 0] / $ratio)) < $step / 2.0 : [lindex $member 0] == $ratio} {
                set taken 1
                break
            }
        }
        if {!$taken && [lindex $member 1] ni [lmap point $measured {lindex $point 2}]} {
            lappend open $member
        }
    }

    if {$first} {
        set chosen {}
        foreach target [spread $low $high $::sizing::per_round] {
            set best {}
            foreach member $open {
                if {[lindex $member 1] in $chosen} {
                    continue
                }
                set gap [expr {abs(log([lindex $member 0] / $target))}]
                if {$best eq "" || $gap < [lindex $best 0]} {
                    set best [list $gap [lindex $member 1]]
                }
            }
            if {$best ne ""} {
                lappend chosen [lindex $best 1]
            }
        }
        return $chosen
    }

    set points [lmap point $measured {lrange $point 0 1}]
    lassign [bracket $points $low $high] low high
    set zero [root $points $low $high]
    set inside [lmap member $open {
        set value [lindex $member 0]
        expr {$value >= $low * (1 - 1e-9) && $value <= $high * (1 + 1e-9) ? $member : [continue]}
    }]
    set ranked [lsort -real -index 0 [lmap member $inside {
        list [expr {abs(log([lindex $member 0] / $zero))}] [lindex $member 1]
    }]]
    return [lmap entry [lrange $ranked 0 [expr {$::sizing::per_round - 1}]] {lindex $entry 1}]
}

# DECK
proc sizing::number {value} {
    return [format %.6g $value]
}

proc sizing::device_line {name drain gate source bulk type width length count} {
    set w [microns $width]
    set d $::sizing::diffusion_length
    set model [dict get $::imvt::device $type model]
    return "$name $drain $gate $source $bulk $model w=$w l=$length nf=1 ad=[number [expr {$w * $d}]]\
        as=[number [expr {$w * $d}]] pd=[number [expr {2 * ($w + $d)}]] ps=[number [expr {2 * ($w + $d)}]]\
        nrd=[number [expr {$d / $w}]] nrs=[number [expr {$d / $w}]] m=$count"
}

# One subcircuit per candidate, built from the topology with the candidate's types and widths.
# Fingers in parallel, and the chains of a stack, are written as one nf=1 device with m set to
# their count. The copies share every node and carry the same diffusion per finger, so the
# circuit is the same, while each device that ngspice sets up takes its own copy of the kit's
# model bins, most of a candidate's run time.
proc sizing::subckt {topology code sizing name} {
    lassign $sizing n_count n_width p_count p_width
    set types [parse_code $code]
    set output [dict get $topology output]
    set length [dict get $topology length]
    set lines [list ".subckt $name [dict get $topology ports]"]
    foreach {side count width rail} [list n $n_count $n_width VGND p $p_count $p_width VPWR] {
        set entry [dict get $topology sides $side]
        set bulk [dict get $entry bulk]
        set slots [lmap type [dict get $types $side] {::imvt::drawn_type $type [microns $width]}]
        if {[dict get $entry kind] eq "parallel"} {
            foreach pin [dict get $entry inputs] {
                lappend lines [device_line X${side}_$pin $output $pin $rail $bulk [lindex $slots 0] $width \
                    $length $count]
            }
            continue
        }
        set upper $output
        set positions [llength [dict get $entry inputs]]
        for {set position 1} {$position <= $positions} {incr position} {
            set lower [expr {$position == $positions ? $rail : "${side}_$position"}]
            set index [expr {$position - 1}]
            lappend lines [device_line X${side}_$position $upper [lindex [dict get $entry inputs] $index] $lower \
                $bulk [lindex $slots $index] $width $length $count]
            set upper $lower
        }
    }
    lappend lines ".ends"
    return $lines
}

# Arc states of a cell in the order of the characteriser's function table, each as
# {input on_rise side}.
proc sizing::states {cell} {
    set states {}
    foreach arc [char::arcs [char::function_of [flavour_cell $cell fast]]] {
        foreach entry [dict get $arc states] {
            lappend states [list [dict get $arc input] [dict get $entry on_rise] [dict get $entry side]]
        }
    }
    return $states
}

proc sizing::timing {} {
    set ramp [char::ramp $char::spec_slew]
    set t1 $::sizing::start_ns
    set t2 [expr {$t1 + $ramp + $::sizing::window_ns}]
    set tend [expr {$t2 + $ramp + $::sizing::window_ns}]
    return [dict create ramp $ramp t1 $t1 t2 $t2 tend $tend]
}

# One deck for one corner holds every candidate of a round: per candidate and arc state one
# instance with its own load, supply ammeter and input ammeter. Each cell and arc state has its
# own sources, and the first state's sources step through every input vector for leakage.
# candidates: list of {topology code sizing}.
proc sizing::deck {round corner candidates} {
    set setting [dict get $::sizing::corner_settings $corner]
    set supply [dict get $setting supply]
    set high [number $supply]
    set half [number [expr {$supply * [char::threshold delay]}]]
    set times [timing]
    dict with times {}
    set options [limits::spice_options $::sizing::configuration]

    set lines [list "imvt sizing round $round at $corner" ".lib [char::models] [dict get $setting section]" \
        ".temp [dict get $setting temperature]"]
    if {$options ne ""} {
        lappend lines ".options $options"
    }

    # SUBCIRCUITS
    lappend lines "" "* SUBCIRCUITS"
    set index 0
    foreach candidate $candidates {
        incr index
        lassign $candidate topology code sizing
        lappend lines "* $index [dict get $topology cell] $code [key $sizing]"
        lappend lines {*}[subckt $topology $code $sizing s$index]
    }

    # SOURCES
    set cells [lsort -unique [lmap candidate $candidates {dict get [lindex $candidate 0] cell}]]
    lappend lines "" "* SOURCES" "VPWR vpwr 0 $high"
    foreach cell $cells {
        set state 0
        foreach entry [states $cell] {
            lassign $entry pin on_rise side
            lappend lines "Vr_${cell}_$state r_${cell}_$state 0 PWL(0 0 ${t1}n 0 [number [expr {$t1 + $ramp}]]n $high\
                ${t2}n $high [number [expr {$t2 + $ramp}]]n 0)"
            dict for {other value} $side {
                lappend lines "Vs_${cell}_${state}_$other s_${cell}_${state}_$other 0 [expr {$value ? $high : 0}]"
            }
            incr state
        }
    }

    # INSTANCES
    lappend lines "" "* INSTANCES"
    set index 0
    foreach candidate $candidates {
        incr index
        lassign $candidate topology code sizing
        set cell [dict get $topology cell]
        set load [number [expr {[char::spec_load [flavour_cell $cell fast]] * 1e3}]]
        set state 0
        foreach entry [states $cell] {
            lassign $entry pin on_rise side
            set id ${index}_$state
            set nodes {}
            foreach port [dict get $topology ports] {
                if {$port eq $pin} {
                    lappend nodes in_$id
                } elseif {[dict exists $side $port]} {
                    lappend nodes s_${cell}_${state}_$port
                } elseif {$port in $::char::power} {
                    lappend nodes p_$id
                } elseif {$port in $::char::ground} {
                    lappend nodes 0
                } elseif {$port eq [dict get $topology output]} {
                    lappend nodes y_$id
                } else {
                    error "[dict get $topology name]: port $port is neither input, output nor supply"
                }
            }
            lappend lines "Vp_$id p_$id vpwr 0" "Vi_$id in_$id r_${cell}_$state 0" "X$id $nodes s$index" \
                "C$id y_$id 0 ${load}f"
            incr state
        }
    }

    # TRANSIENT
    set stop [number [expr {$tend + 0.01}]]
    lappend lines "" ".control" "set num_threads=1" "tran 1p ${stop}n 0 ${::sizing::step_ps}p"
    set index 0
    foreach candidate $candidates {
        incr index
        lassign $candidate topology code sizing
        set cell [dict get $topology cell]
        set state 0
        foreach entry [states $cell] {
            lassign $entry pin on_rise side
            set id ${index}_$state
            set source r_${cell}_$state
            set second [expr {$on_rise eq "rise" ? "fall" : "rise"}]
            lappend lines \
                "meas tran d1_$id trig v($source) val=$half rise=1 td=${t1}n targ v(y_$id) val=$half $on_rise=1 td=${t1}n" \
                "meas tran d2_$id trig v($source) val=$half fall=1 td=${t2}n targ v(y_$id) val=$half $second=1 td=${t2}n" \
                "meas tran q1_$id integ i(vi_$id) from=${t1}n to=${t2}n" \
                "meas tran q2_$id integ i(vi_$id) from=${t2}n to=${tend}n" \
                "meas tran e1_$id find v(y_$id) at=${t2}n" \
                "meas tran e2_$id find v(y_$id) at=${tend}n" \
                "echo \"arc candidate=$index state=$state delay1=\$&d1_$id delay2=\$&d2_$id charge1=\$&q1_$id\
                    charge2=\$&q2_$id settled1=\$&e1_$id settled2=\$&e2_$id\""
            incr state
        }
    }

    # LEAKAGE
    foreach shunt $::sizing::shunts {
        lappend lines "option rshunt=$shunt"
        foreach cell $cells {
            lassign [lindex [states $cell] 0] pin on_rise side
            set members {}
            set index 0
            foreach candidate $candidates {
                incr index
                if {[dict get [lindex $candidate 0] cell] eq $cell} {
                    lappend members $index
                }
            }
            set vector_index 0
            foreach vector [char::vectors [pins $cell]] {
                dict for {name value} $vector {
                    set level [expr {$value ? $high : 0}]
                    if {$name eq $pin} {
                        lappend lines "alter @vr_${cell}_0\[pwl\] = \[ 0 $level 1 $level \]"
                    } else {
                        lappend lines "alter vs_${cell}_0_$name dc=$level"
                    }
                }
                lappend lines "op"
                foreach index $members {
                    lappend lines "let leak = -i(vp_${index}_0)" \
                        "echo \"leakage candidate=$index vector=$vector_index shunt=$shunt current=\$&leak\""
                }
                lappend lines "destroy all"
                incr vector_index
            }
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Leakage at no shunt, extrapolated along the shunt conductance from the currents at each shunt
# resistance.
proc sizing::extrapolate {currents} {
    lassign $::sizing::shunts first second
    lassign $currents at_first at_second
    set g1 [expr {1.0 / $first}]
    set g2 [expr {1.0 / $second}]
    return [expr {($g2 * $at_first - $g1 * $at_second) / ($g2 - $g1)}]
}

# LOG
# Every candidate's arc states and vectors must be printed once, as numbers, and every output
# must have settled at the end of both edges. Returns candidate index -> corner figures.
proc sizing::parse_log {text candidates corner what} {
    set supply [dict get $::sizing::corner_settings $corner supply]
    set arcs [dict create]
    set leakage [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(arc|leakage) } $line -> kind]} {
            continue
        }
        set values [char::fields $line "$what, $kind"]
        set index [char::need_number $values candidate "$what, $kind '$line'"]
        if {![string is integer -strict $index] || $index < 1 || $index > [llength $candidates]} {
            error "$what: '$line' names no candidate"
        }
        if {$kind eq "arc"} {
            set state [char::need_number $values state "$what, candidate $index"]
            if {[dict exists $arcs $index $state]} {
                error "$what: candidate $index state $state printed twice"
            }
            set record [dict create]
            foreach key {delay1 delay2 charge1 charge2 settled1 settled2} {
                dict set record $key [char::need_number $values $key "$what, candidate $index state $state"]
            }
            dict set arcs $index $state $record
        } else {
            set vector [char::need_number $values vector "$what, candidate $index"]
            set shunt [char::need_number $values shunt "$what, candidate $index vector $vector"]
            if {[lsearch -exact -real $::sizing::shunts $shunt] < 0} {
                error "$what: '$line' names no shunt of {$::sizing::shunts}"
            }
            set shunt [lsearch -exact -real $::sizing::shunts $shunt]
            if {[dict exists $leakage $index $vector $shunt]} {
                error "$what: candidate $index vector $vector shunt [lindex $::sizing::shunts $shunt] printed twice"
            }
            dict set leakage $index $vector $shunt \
                [char::need_number $values current "$what, candidate $index vector $vector"]
        }
    }

    set results [dict create]
    set index 0
    foreach candidate $candidates {
        incr index
        lassign $candidate topology code sizing
        set cell [dict get $topology cell]
        set label "$what, candidate $index ($cell $code [key $sizing])"
        set figures [dict create]
        set state 0
        foreach entry [states $cell] {
            lassign $entry pin on_rise side
            if {![dict exists $arcs $index $state]} {
                error "$label: no arc record for state $state"
            }
            set record [dict get $arcs $index $state]
            set second [expr {$on_rise eq "rise" ? "fall" : "rise"}]
            foreach edge {1 2} direction [list $on_rise $second] in_edge {rise fall} {
                set settled [dict get $record settled$edge]
                set level [expr {$direction eq "rise" ? $supply : 0.0}]
                if {abs($settled - $level) > $::char::settle_tolerance * $supply} {
                    error "$label: the output is at $settled V, not settled at $level V, after the $direction\
                        edge of $pin"
                }
                set delay [dict get $record delay$edge]
                if {$delay <= 0} {
                    error "$label: the $direction delay of $pin is $delay s"
                }
                if {![dict exists $figures $pin.$direction] || $delay > [dict get $figures $pin.$direction]} {
                    dict set figures $pin.$direction $delay
                }
                set capacitance [expr {abs([dict get $record charge$edge]) / $supply}]
                set key $pin.cap.$in_edge
                if {![dict exists $figures $key] || $capacitance > [dict get $figures $key]} {
                    dict set figures $key $capacitance
                }
            }
            incr state
        }
        foreach pin [pins $cell] {
            dict set figures $pin.cap \
                [expr {([dict get $figures $pin.cap.rise] + [dict get $figures $pin.cap.fall]) / 2.0}]
            dict unset figures $pin.cap.rise
            dict unset figures $pin.cap.fall
        }
        set count [llength [char::vectors [pins $cell]]]
        set total 0.0
        for {set vector 0} {$vector < $count} {incr vector} {
            set currents {}
            foreach shunt $::sizing::shunts {
                set position [lsearch -exact $::sizing::shunts $shunt]
                if {![dict exists $leakage $index $vector $position]} {
                    error "$label: no leakage for vector $vector with shunt $shunt"
                }
                lappend currents [dict get $leakage $index $vector $position]
            }
            set total [expr {$total + [extrapolate $currents]}]
        }
        dict set figures leakage [expr {$total / $count}]
        if {[dict get $figures leakage] <= 0} {
            error "$label: mean leakage [dict get $figures leakage] A is not positive"
        }
        dict set results $index $figures
    }
    return $results
}

# RUN
# Both corners of a round run at once, each in a folder of its own. ngspice's warnings go to a file
# of their own, because they break into the middle of echoed lines when both streams share one.
proc sizing::start_run {text folder name} {
    return [char::start_deck $text $folder $name 1]
}

proc sizing::finish_run {run what} {
    lassign $run channel log messages
    if {[catch {close $channel} message]} {
        error "$what: ngspice failed ($message), see $log"
    }
    set text [limits::read_text $log "$what: ngspice left no log $log"]
    check_output $text $log $what
    check_output [limits::read_text $messages "$what: ngspice left no message file $messages"] $messages $what
    return $text
}

# An error, a failed measure (its echo reports a missing vector) or an op that fell back on a
# transient, whose leakage cannot be trusted, stops the run.
proc sizing::check_output {text path what} {
    set found [regexp -all -inline -line \
        {^.*(?:[Ee]rror|aborted|Timestep too small|source stepping failed|Transient op started).*$} $text]
    if {[llength $found]} {
        error "$what: ngspice reported '[string trim [lindex $found 0]]', see $path"
    }
}

# Returns one candidate dict per candidate, as read_table gives them.
proc sizing::run_round {round candidates work} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set runs {}
    foreach corner $::sizing::corners {
        set name round${round}_$corner
        set folder [file join $work $name]
        file delete -force $folder
        lappend runs $corner [start_run [deck $round $corner $candidates] $folder $name]
    }
    set results [dict create]
    foreach {corner run} $runs {
        set what "sizing round $round at $corner"
        set text [finish_run $run $what]
        dict set results $corner [parse_log $text $candidates $corner "$what ([lindex $run 1])"]
    }
    set rows {}
    set index 0
    foreach candidate $candidates {
        incr index
        lassign $candidate topology code sizing
        set row [dict create cell [dict get $topology cell] name $code sizing $sizing]
        foreach corner $::sizing::corners {
            dict set row $corner [dict get $results $corner $index]
        }
        lappend rows $row
    }
    return $rows
}
