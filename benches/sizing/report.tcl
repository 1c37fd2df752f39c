uplevel #0 [list source [file join $::sizing::root char verilog.tcl]]

# FORMATS
proc sizing::picoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc sizing::picoamperes {amperes} {
    set value [expr {$amperes * 1e12}]
    return [format [expr {abs($value) < 10 ? "%.2f" : "%.1f"}] $value]
}

proc sizing::femtofarads {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}

proc sizing::percent {fraction} {
    return [format %+.1f [expr {$fraction * 100}]]
}

proc sizing::table_row {cells} {
    return "| [join $cells { | }] |"
}

proc sizing::table_head {cells} {
    return [list [table_row $cells] "|[string repeat ---| [llength $cells]]"]
}

proc sizing::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

proc sizing::listing {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# DEVICES
# Pull-down types from the output, then the pull-up type, as the kit names them.
proc sizing::device_names {code sizing} {
    lassign [devices $code $sizing] down up
    return [list [join $down ", "] [join [lsort -unique $up] ", "]]
}

proc sizing::side_words {topology side count} {
    set entry [dict get $topology sides $side]
    if {[dict get $entry kind] eq "stack"} {
        return "$count [expr {$count == 1 ? "chain" : "chains"}]"
    }
    return "$count [expr {$count == 1 ? "finger" : "fingers"}] per input"
}

proc sizing::sizing_words {topology sizing} {
    lassign [describe $sizing] n_count n_width p_count p_width
    return [list "$n_count x $n_width" "$p_count x $p_width"]
}

# The devices that a flavour's schematic holds, one line per type, finger width and L.
proc sizing::chosen_lines {topology name code sizing} {
    lassign $sizing n_count n_width p_count p_width
    lassign [devices $code $sizing] down up
    set length [dict get $topology length]
    set counts [dict create]
    foreach {side types count width} [list n $down $n_count $n_width p $up $p_count $p_width] {
        set entry [dict get $topology sides $side]
        set copies [expr {[dict get $entry kind] eq "parallel" ? [llength [dict get $entry inputs]] : 1}]
        foreach type $types {
            dict incr counts [list $type [microns $width]] [expr {$count * $copies}]
        }
    }
    set lines {}
    dict for {key fingers} $counts {
        lassign $key type width
        lappend lines [table_row [list $name $type $fingers $width [microns [units $length]]]]
    }
    return $lines
}

# FIGURES
proc sizing::corner_cells {row} {
    set cells {}
    foreach corner $::sizing::corners {
        lappend cells [picoseconds [dict get $row $corner rise]] [picoseconds [dict get $row $corner fall]] \
            [percent [dict get $row $corner band]]
    }
    return $cells
}

proc sizing::pair {row key format} {
    return [join [lmap corner $::sizing::corners {$format [dict get $row $corner $key]}] " / "]
}

proc sizing::deviation_text {row target} {
    set deviation [largest_deviation $row $target]
    return [format %+.1f [expr {abs($deviation) < 0.05 ? 0.0 : $deviation}]]
}

proc sizing::flavour_label {code} {
    return "[flavour $code] $code"
}

# REPORT
# Writes one cell's report and returns its misses.
proc sizing::write_report {path context} {
    dict with context {}
    set function [char::function_of [flavour_cell $cell fast]]
    set pins [dict get $function inputs]
    set target [dict get $result target]
    set fast_code [dict get $result fast]
    set fast [dict get $result choices $fast_code row]
    set codes [dict get $result codes]
    set description [description $cell]
    set limit_text [join [lmap corner $::sizing::corners {
        format "%.0f%% at %s" [expr {[limit $cell band fast $corner] * 100}] $corner}] " and "]

    set text {}
    lappend text "# $cell pre-layout sizing" ""
    lappend text "Written by `tclsh benches/sizing/sizing.tcl` (`make sizes`), which builds its ngspice decks from\
        the topology of the fast flavour's exported netlist and runs them at\
        [listing $::sizing::corners] with libs.tech/combined/sky130.lib.spice. Every figure here is\
        pre-layout: each device carries the kit's xschem diffusion estimates for one finger, and no\
        wiring is modelled." ""
    lappend text "Inputs are straight ramps of $char::spec_slew ns from\
        [format %.0f [expr {100 * [char::threshold low]}]] to\
        [format %.0f [expr {100 * [char::threshold high]}]]% of the supply, delays are taken at\
        [format %.0f [expr {100 * [char::threshold delay]}]]%, and the output carries\
        [format %.0f [expr {[char::spec_load [flavour_cell $cell fast]] * 1e3}]] fF. Each arc and side state of\
        the characteriser's function table has an instance of its own. The band of an arc is\
        (rise - fall) / max(rise, fall), positive when the rising output is the slower one, and a\
        corner's band is that of the arc furthest from zero. Worst arc is the largest delay over arcs,\
        side states and both edges. A pin's capacitance is the charge its source gives over an input\
        edge divided by the swing, the larger over side states, averaged over the rising and falling\
        input, as the characteriser measures it. Leakage is the supply current at DC (VPWR with VPB)\
        averaged over all [llength [char::vectors $pins]] input vectors." ""
    lappend text {*}[table_head {corner process supply temperature {band limit}}]
    foreach corner $::sizing::corners {
        set setting [dict get $::sizing::corner_settings $corner]
        set band "[format %.0f [expr {[limit $cell band fast $corner] * 100}]]%"
        lappend text [table_row [list $corner [dict get $setting section] \
            "[format %.2f [dict get $setting supply]] V" "[dict get $setting temperature] C" $band]]
    }
    lappend text ""

    # CELL
    lappend text "## Device groups" ""
    set source [dict get $topology path]
    if {[string first $::sizing::root/ $source] == 0} {
        set source [string range $source [string length $::sizing::root/] end]
    }
    lappend text "The engine reads the groups from $source. [dict get $description about]" ""
    lappend text {*}[table_head {side devices {inputs from Y} {count in the search}}]
    set counts [dict get $description counts]
    foreach {side label} {n pull-down p pull-up} {
        set entry [dict get $topology sides $side]
        lassign [dict get $counts $side] fewest most
        set kind [expr {[dict get $entry kind] eq "stack" ? "one stack to [expr {$side eq "n" ? "VGND" : "VPWR"}]"
            : "in parallel to [expr {$side eq "n" ? "VGND" : "VPWR"}]"}]
        if {$fewest == $most} {
            set range [side_words $topology $side $fewest]
        } else {
            set range "$fewest to [side_words $topology $side $most]"
        }
        lappend text [table_row [list $label $kind [join [dict get $entry inputs] ", "] $range]]
    }
    lappend text ""
    lappend text "An assignment is written pull-up / pull-down with one letter per type slot: one for\
        devices in parallel, which share a type, and one per stack position from the output. L is\
        nfet_01v8_lvt or pfet_01v8 and H is nfet_01v8 or pfet_01v8_hvt, and a stack holds its L\
        positions nearest the output (\"Design of Mixed Gates for Leakage Reduction\", section 4.2).\
        An nfet_01v8 finger below [dict get $::imvt::device nfet_01v8 wmin] um is drawn as\
        special_nfet_01v8, and a stack takes one W for all its positions." ""

    # CHOSEN SIZES
    lappend text "## Chosen sizes" ""
    lappend text "The fast flavour holds its pull-down at one chain or finger of its widest finger and\
        searches the pull-up for the centred band, fewest sites first. Its pick sets each pin's\
        capacitance target at each corner. Every other assignment is searched at that capacitance:\
        each pin must lie within $::sizing::tolerance% of the fast pick's at both corners. The\
        $::sizing::tolerance% is our own rule (gate_width_tolerance in tech/template.tcl), not a limit of\
        the specification." ""
    lappend text "Within an assignment the pick is the candidate inside the band at both corners\
        ($limit_text) with the fewest sites, and among those the centred one, whose larger\
        band-to-limit ratio over the corners is least. When no candidate within the tolerance meets\
        the band, the centred one is kept and listed under Misses." ""
    set stacked [expr {"stack" in [lmap {side entry} [dict get $topology sides] {dict get $entry kind}]}]
    set sentence "The first table gives the devices that each schematic must hold, one line per type\
        and finger width, and tests/sizing.test holds every schematic to it."
    if {$stacked} {
        append sentence " The second gives the order of each stack from the output, which the same test holds."
    }
    lappend text "$sentence The last gives the figures of each pick." ""

    set picks [dict create]
    foreach flavour {fast mixed slow} {
        set pick [flavour_pick $result $flavour]
        if {[llength $pick]} {
            dict set picks [flavour_cell $cell $flavour] $pick
        }
    }
    lappend text {*}[table_head $::sizing::chosen_head]
    dict for {name pick} $picks {
        lassign $pick code row
        lappend text {*}[chosen_lines $topology $name $code [dict get $row sizing]]
    }
    lappend text ""
    if {$stacked} {
        lappend text {*}[table_head $::sizing::stack_head]
        dict for {name pick} $picks {
            lassign $pick code row
            foreach {side entry} [dict get $topology sides] {
                if {[dict get $entry kind] eq "stack"} {
                    set types [lindex [devices $code [dict get $row sizing]] [expr {$side eq "n" ? 0 : 1}]]
                    lappend text [table_row [list $name [join $types ", "]]]
                }
            }
        }
        lappend text ""
    }
    lappend text {*}[table_head [list cell assignment sites {cell width (um)} {band tt / ss (%)} \
        {worst arc tt / ss (ps)} {leakage tt / ss (pA)} {capacitance against fast (%)}]]
    dict for {name pick} $picks {
        lassign $pick code row
        lappend text [table_row [list $name $code [dict get $row sites] \
            [format %.2f [expr {[dict get $row sites] * [dict get $::imvt::row site_width]}]] \
            [pair $row band percent] [pair $row worst picoseconds] [pair $row leakage picoamperes] \
            [deviation_text $row $target]]]
    }
    lappend text ""

    # ASSIGNMENTS
    lappend text "## Assignments" ""
    lappend text "Each row is the pick of one assignment. Counts and finger widths are given as pull-down\
        / pull-up, and capacitance is the pin and corner furthest from the fast pick's." ""
    set head [list assignment {pull-down from Y} pull-up {count x W, down / up (um)} sites]
    foreach corner $::sizing::corners {
        lappend head "$corner rise (ps)" "$corner fall (ps)" "$corner band (%)"
    }
    lappend head {worst arc tt / ss (ps)} {leakage tt / ss (pA)} {capacitance (%)}
    lappend text {*}[table_head $head]
    foreach code $codes {
        set choice [dict get $result choices $code]
        set row [dict get $choice row]
        if {$row eq ""} {
            set row [dict get $choice closest]
            set label "[flavour_label $code] (none within the tolerance, closest measured)"
        } else {
            set label [flavour_label $code]
        }
        lassign [device_names $code [dict get $row sizing]] down up
        set widths [join [sizing_words $topology [dict get $row sizing]] " / "]
        lappend text [table_row [concat [list $label $down $up $widths [dict get $row sites]] [corner_cells $row] \
            [list [pair $row worst picoseconds] [pair $row leakage picoamperes] [deviation_text $row $target]]]]
    }
    lappend text ""

    # MIXED FLAVOUR
    set mixed [dict get $result mixed]
    set delay_limit [limit $cell delay_ratio]
    set leakage_limit [limit $cell leakage_ratio]
    lappend text "## Mixed flavour" ""
    lappend text "Within each mixed assignment the pick is made among the candidates whose worst arc is\
        at most [format %.2f $delay_limit] times the fast pick's and whose mean leakage is at most\
        [format %.2f $leakage_limit] times the fast pick's at both corners, or among all when none is.\
        The mixed flavour keeps the assignment with the least mean leakage at tt whose pick meets the\
        band and both ratios (\"Integrating a Dual-Vth Design Flow Using Mixed Vth Cell Libraries in EDA\
        Tool\", chapter 4, section A). Both ratio limits are the specification's\
        (${cell}_mixed_delay_ratio and ${cell}_mixed_leakage_ratio)." ""
    set head [list assignment]
    foreach key {{worst arc} leakage} {
        foreach corner $::sizing::corners {
            lappend head "$key over fast, $corner"
        }
    }
    lappend head result
    lappend text {*}[table_head $head]
    set meeting {}
    foreach code $codes {
        if {[flavour $code] ne "mixed"} {
            continue
        }
        set choice [dict get $result choices $code]
        if {$code eq $mixed} {
            set outcome chosen
        } elseif {[llength [dict get $choice reasons]]} {
            set outcome [join [dict get $choice reasons] ", "]
        } else {
            set outcome "leaks more"
        }
        if {![llength [dict get $choice reasons]]} {
            lappend meeting $code
        }
        set ratios {}
        foreach key {delay_ratio leakage_ratio} {
            foreach corner $::sizing::corners {
                if {[dict get $choice row] eq ""} {
                    lappend ratios -
                } else {
                    lappend ratios [format %.2f [dict get $choice $key $corner]]
                }
            }
        }
        lappend text [table_row [concat [list $code] $ratios [list $outcome]]]
    }
    lappend text ""
    if {$mixed eq ""} {
        lappend text "No mixed assignment meets the rule, so [flavour_cell $cell mixed] has no sizing." ""
    } else {
        set row [dict get $result choices $mixed row]
        lassign [device_names $mixed [dict get $row sizing]] down up
        set others [lsearch -all -inline -not -exact $meeting $mixed]
        set sentence "[flavour_cell $cell mixed] uses $mixed: $down from Y with $up. It leaks\
            [picoamperes [dict get $row tt leakage]] pA at tt\
            ([format %.2f [dict get $result choices $mixed leakage_ratio tt]] times the fast pick's) with a\
            worst arc [format %.2f [dict get $result choices $mixed delay_ratio tt]] times the fast pick's at\
            tt and [format %.2f [dict get $result choices $mixed delay_ratio ss]] at ss"
        if {[llength $others]} {
            append sentence ", the least leakage of the [expr {[llength $others] + 1}] mixed assignments that\
                meet the band and both ratios. [listing [lmap code $others {
                    format "%s leaks %s pA" $code [picoamperes [dict get $result choices $code row tt leakage]]}]]."
        } else {
            append sentence ", the only mixed assignment that meets the band and both ratios."
        }
        lappend text $sentence ""
    }

    # MISSES
    set misses {}
    foreach flavour {fast mixed slow} {
        set pick [flavour_pick $result $flavour]
        if {![llength $pick]} {
            lappend misses "[flavour_cell $cell mixed]: no mixed assignment meets the band, the\
                capacitance and both ratios."
            continue
        }
        lassign $pick code row
        set choice [dict get $result choices $code]
        if {$row eq ""} {
            set closest [dict get $choice closest]
            lassign [sizing_words $topology [dict get $closest sizing]] down up
            lappend misses "[flavour_cell $cell $flavour] ($code): no measured candidate lies within\
                $::sizing::tolerance% of the fast pin capacitance. The closest, $down um down and $up um up,\
                lies at [deviation_text $closest $target]% with a band of\
                [pair $closest band percent]% at [join $::sizing::corners { / }]."
            continue
        }
        set reasons [band_reasons $row]
        if {![llength $reasons]} {
            continue
        }
        lassign [sizing_words $topology [dict get $row sizing]] down up
        lassign [device_names $code [dict get $row sizing]] down_types up_types
        set miss "[flavour_cell $cell $flavour] ($code): no candidate within the capacitance rule meets\
            the band. The centred one, $down um down ($down_types from Y) with $up um up ($up_types),\
            at [dict get $row sites] sites and capacitance [deviation_text $row $target]%, has a band of\
            [percent [dict get $row tt band]]% at tt and [percent [dict get $row ss band]]% at ss against\
            limits of $limit_text."
        set nearest [dict get $choice nearest]
        if {$nearest ne ""} {
            lassign [sizing_words $topology [dict get $nearest sizing]] down up
            append miss " The nearest measured candidate inside the band, $down um with $up um, lies at\
                [deviation_text $nearest $target]% capacitance with a band of [pair $nearest band percent]%."
        } else {
            append miss " No measured candidate of this assignment is inside the band."
        }
        lappend misses $miss
    }
    if {[llength $misses]} {
        lappend text "## Misses" ""
        foreach miss $misses {
            lappend text "- $miss"
        }
        lappend text ""
    }

    # SCHEMATICS
    lappend text "## Schematics against the picks" ""
    lappend text "The engine reads what each flavour's exported schematic holds and measures it beside the\
        candidates, outside the search, so that a change of pick shows its cause." ""
    lappend text {*}[table_head [list cell schematic pick {band tt / ss (%)} {capacitance (%)} result]]
    foreach flavour {fast mixed slow} {
        set name [flavour_cell $cell $flavour]
        set pick [flavour_pick $result $flavour]
        set pick_text [expr {[llength $pick] ? "[lindex $pick 0] [key [dict get [lindex $pick 1] sizing]]" : "none"}]
        set entry [dict get $held $flavour]
        if {[lindex $entry 0] ne "read"} {
            lappend text [table_row [list $name [lindex $entry 1] $pick_text - - "not measured"]]
            continue
        }
        lassign $entry -> code sizing
        set row [lindex [lmap row $held_rows {expr {[dict get $row name] eq $code && [dict get $row sizing] eq $sizing
            ? $row : [continue]}}] 0]
        if {[llength $pick] && $code eq [lindex $pick 0] && $sizing eq [dict get [lindex $pick 1] sizing]} {
            set outcome "holds the pick"
        } else {
            set reasons [band_reasons $row]
            if {$flavour ne "fast" && ![within $row $target]} {
                lappend reasons "capacitance [deviation_text $row $target]%, past $::sizing::tolerance%"
            }
            if {$flavour eq "mixed"} {
                lappend reasons {*}[ratio_reasons $cell [ratios $row $fast]]
            }
            if {![llength $reasons]} {
                lappend reasons [format "meets the rules, the pick is better centred (%.2f against %.2f)" \
                    [dict get [lindex $pick 1] score] [dict get $row score]]
            }
            set outcome "differs: [join $reasons {, }]"
        }
        lappend text [table_row [list $name "$code [key $sizing]" $pick_text [pair $row band percent] \
            [deviation_text $row $target] $outcome]]
    }
    lappend text ""

    # CAPACITANCE AFTER LAYOUT
    lappend text "## Input capacitance before and after layout" ""
    lappend text "The Liberty in lib/ is characterised on the extracted cells with the same definition of\
        pin capacitance. Each line sets it beside this engine's figure for the schematic that the\
        Liberty was drawn from, so the difference is what layout adds: poly and li1 wiring, contacts\
        and the drawn diffusion. Both deviations are against the fast flavour's own figure of the same\
        kind." ""
    set wiring [dict create]
    set lines {}
    set fast_row [held_row $held $held_rows fast]
    foreach flavour {fast mixed slow} {
        set row [held_row $held $held_rows $flavour]
        if {$row eq "" || $fast_row eq ""} {
            continue
        }
        foreach corner $::sizing::corners {
            set fast_liberty [liberty_capacitance $cell fast $corner]
            set liberty [liberty_capacitance $cell $flavour $corner]
            foreach pin $pins {
                if {![dict exists $liberty $pin] || ![dict exists $fast_liberty $pin]} {
                    continue
                }
                set before [dict get $row $corner caps $pin]
                set after [expr {[dict get $liberty $pin] * 1e-12}]
                set before_fast [dict get $fast_row $corner caps $pin]
                set after_fast [expr {[dict get $fast_liberty $pin] * 1e-12}]
                set deviation_before [expr {100 * ($before - $before_fast) / $before_fast}]
                set deviation_after [expr {100 * ($after - $after_fast) / $after_fast}]
                set added [expr {$after - $before}]
                dict lappend wiring [list [dict get $row sites] $corner $pin] $added
                if {abs($deviation_before) > $::sizing::tolerance} {
                    set cause "past $::sizing::tolerance% before layout, in the devices"
                } elseif {abs($deviation_after) > $::sizing::tolerance} {
                    set cause [format "layout adds %+.3f fF against the fast cell's pin" \
                        [expr {($added - ($after_fast - $before_fast)) * 1e15}]]
                } else {
                    set cause "within $::sizing::tolerance% before and after"
                }
                lappend lines [table_row [list [flavour_cell $cell $flavour] [dict get $row sites] $pin $corner \
                    [femtofarads $before] [femtofarads $after] [femtofarads $added] \
                    [format %+.1f $deviation_before] [format %+.1f $deviation_after] $cause]]
            }
        }
    }
    if {[llength $lines]} {
        lappend text {*}[table_head [list cell sites pin corner {pre-layout (fF)} {Liberty (fF)} \
            {layout adds (fF)} {pre-layout against fast (%)} {Liberty against fast (%)} cause]]
        lappend text {*}$lines ""

        # Picks after layout, where a drawn flavour of the same site count gives what layout adds
        set estimates {}
        dict for {name pick} $picks {
            lassign $pick code row
            foreach corner $::sizing::corners {
                foreach pin $pins {
                    set key [list [dict get $row sites] $corner $pin]
                    set fast_key [list [dict get $fast sites] $corner $pin]
                    if {![dict exists $wiring $key] || ![dict exists $wiring $fast_key]} {
                        continue
                    }
                    set added [mean [dict get $wiring $key]]
                    set added_fast [mean [dict get $wiring $fast_key]]
                    set after [expr {[dict get $row $corner caps $pin] + $added}]
                    set after_fast [expr {[dict get $fast $corner caps $pin] + $added_fast}]
                    lappend estimates [table_row [list $name [dict get $row sites] $pin $corner \
                        [femtofarads [dict get $row $corner caps $pin]] [femtofarads $added] [femtofarads $after] \
                        [format %+.1f [expr {100 * ($after - $after_fast) / $after_fast}]]]]
                }
            }
        }
        if {[llength $estimates]} {
            lappend text "The picks after layout follow from what layout added to the drawn flavours of the\
                same site count, the mean where two give it. The search itself holds the pre-layout\
                figure." ""
            lappend text {*}[table_head [list cell sites pin corner {pre-layout (fF)} {layout adds (fF)} \
                {estimate after layout (fF)} {against the fast pick after layout (%)}]]
            lappend text {*}$estimates ""
        }
    } else {
        lappend text "lib/ holds no Liberty figure for this cell yet." ""
    }

    # SEARCH
    set total 0
    dict for {key counts} $history {
        dict for {round count} $counts {
            incr total $count
        }
    }
    lappend text "## Search" ""
    lappend text "A family is one assignment at one site count and one set of kit devices. Each round\
        gives each family at most $::sizing::per_round new candidates, all of one round in one deck per\
        corner. The first round of a family spreads its candidates over the family's range of pull-up\
        to pull-down gate width, and each later one takes the candidates nearest the zero of the\
        centring, interpolated between the measured candidates that bracket it. The fast flavour takes\
        $::sizing::fast_rounds rounds and the others $::sizing::other_rounds, starting in the fast\
        flavour's last round. The others keep each candidate's estimated capacitance\
        $::sizing::estimate_margin points inside the tolerance, from a linear model of each pin's\
        capacitance in its gate width fitted to the measured candidates, and within each\
        [format %.0f [expr {100 * $::sizing::ratio_step}]]% step of ratio take the candidate nearest the\
        target." ""
    lappend text "This cell took $total candidates over $rounds rounds, each round one ngspice run per\
        corner shared with the other cells." ""
    set round_heads [lsort -integer -unique [concat {*}[lmap {key counts} $history {dict keys $counts}]]]
    set head [concat [list assignment devices sites] [lmap round $round_heads {format "round %s" $round}]]
    lappend text {*}[table_head $head]
    foreach key [lsort -command {apply {{a b} {
            set order [sizing::code_order [list [lindex $a 1] [lindex $b 1]]]
            if {[lindex $a 1] ne [lindex $b 1]} {
                return [expr {[lindex $order 0] eq [lindex $a 1] ? -1 : 1}]
            }
            return [string compare [lindex $a 2] [lindex $b 2]]
        }}} [dict keys $history]] {
        lassign $key - code class
        lassign $class sites devices
        set cells [list $code [join [concat {*}$devices] ", "] $sites]
        foreach round $round_heads {
            lappend cells [expr {[dict exists $history $key $round] ? [dict get $history $key $round] : "-"}]
        }
        lappend text [table_row $cells]
    }

    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts $handle [join $text \n]
    close $handle
    file rename -force $path.tmp $path
    return $misses
}

# The measured row of what a flavour's schematic holds, or empty.
proc sizing::held_row {held rows flavour} {
    set entry [dict get $held $flavour]
    if {[lindex $entry 0] ne "read"} {
        return {}
    }
    lassign $entry -> code sizing
    foreach row $rows {
        if {[dict get $row name] eq $code && [dict get $row sizing] eq $sizing} {
            return $row
        }
    }
    return {}
}

# Each input pin's capacitance in pF in the committed Liberty of one flavour and corner, or empty
# where lib/ holds no such cell.
proc sizing::liberty_capacitance {cell flavour corner} {
    set name [flavour_cell $cell $flavour]
    set path [file join $::sizing::root lib imvt_[dict get $::sizing::flavours $flavour]__$corner.lib]
    if {![file exists $path]} {
        return {}
    }
    set library [char::read_liberty $path]
    foreach group [char::groups $library cell] {
        if {[lindex $group 2 0] ne $name} {
            continue
        }
        set result [dict create]
        foreach pin [char::groups $group pin] {
            if {[char::attribute $pin direction] eq "input"} {
                dict set result [lindex $pin 2 0] [char::attribute $pin capacitance]
            }
        }
        return $result
    }
    return {}
}
