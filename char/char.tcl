namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable configuration signoff/central.toml
    variable edge_keys {delay slew charge input_charge settled}   ;# measured on each edge
    variable settle_window_ns 1         ;# after the ramp, before the load's share
    variable settle_ns_per_pf 40
    variable settle_tolerance 0.02      ;# share of the supply
    variable settle_tries 3             ;# runs, each with windows twice as long as the last

    # The largest transient step is step_ps plus a share of the input's rail-to-rail ramp, because
    # a slow input gives slow output edges even at the lightest load. Against a run at 1 ps, on
    # imvt_f__inv_1 at tt and imvt_s__inv_1 at ss on their grids, it moved delays and slews by at
    # most 0.1 ps and took half of the transients' time.
    variable step_ps 2
    variable step_share 0.005

    # bypass=1 would skip a device's evaluation where its terminals barely moved. It biases the
    # small supply charge of a falling output, by 11% on imvt_s__nand3_1 at tt, 0.01 ns and
    # 80 fF, so bypass stays off, as ngspice has it by default.
    variable spice_options bypass=0
}
source [file join $char::root char cells.tcl]
source [file join $char::root char grids.tcl]
source [file join $char::root tech limits.tcl]
source [file join $char::root tech template.tcl]

# NAMES
proc char::function_of {cell} {
    variable functions
    lassign [imvt::cell_name $cell] flavour function drive
    if {![dict exists $functions $function]} {
        error "$cell: no function '$function' in the cell table (char/cells.tcl)"
    }
    return [dict get $functions $function]
}

# The cell's spec load in pF, by its function and drive.
proc char::spec_load {cell} {
    variable spec_load
    variable spec_loads
    lassign [imvt::cell_name $cell] flavour function drive
    if {[dict exists $spec_loads ${function}_$drive]} {
        return [dict get $spec_loads ${function}_$drive]
    }
    return $spec_load
}

# A threshold (low, delay or high) as a share of the supply.
proc char::threshold {name} {
    variable thresholds
    if {![dict exists $thresholds $name]} {
        error "no threshold '$name' in the cell table (char/cells.tcl)"
    }
    return [dict get $thresholds $name]
}

# The rail-to-rail time of a straight ramp whose slew between the low and high thresholds is slew.
proc char::ramp {slew} {
    return [expr {double($slew) / ([threshold high] - [threshold low])}]
}

# The grid that refinement starts from: the cell table's slews and the loads of the cell's drive,
# each with the cell's spec point added where it lacks it.
proc char::start_grid {cell} {
    variable slews
    variable loads
    variable spec_slew
    lassign [imvt::cell_name $cell] flavour function drive
    if {![dict exists $loads $drive]} {
        error "$cell: no load grid for drive $drive in the cell table (char/cells.tcl)"
    }
    set spec_load [spec_load $cell]
    set grid [dict create slews [lsort -real -unique [concat $slews $spec_slew]] \
        loads [lsort -real -unique [concat [dict get $loads $drive] $spec_load]] \
        spec_slew $spec_slew spec_load $spec_load]
    return [check_grid $cell $grid]
}

# A cell with outputs is characterised on its own grid from char/grids.tcl. A cell without
# outputs (tap, fill) drives no load and keeps the starting grid, of which only the slews are held.
proc char::grid_of {cell} {
    variable grids
    if {![dict size [dict get [function_of $cell] outputs]]} {
        return [start_grid $cell]
    }
    if {![dict exists $grids $cell]} {
        error "$cell: no grid in char/grids.tcl, run make grids"
    }
    set grid [dict merge [dict get $grids $cell] [dict create spec_slew [dict get [start_grid $cell] spec_slew] \
        spec_load [spec_load $cell]]]
    return [check_grid $cell $grid]
}

proc char::check_grid {cell grid} {
    set points {slews spec_slew loads spec_load}
    if {![dict size [dict get [function_of $cell] outputs]]} {
        set points {slews spec_slew}
    }
    foreach {axis point} $points {
        set values [dict get $grid $axis]
        if {[lsort -real -unique $values] ne $values} {
            error "$cell: the $axis grid {$values} is not in rising order"
        }
        if {[lsearch -exact -real $values [dict get $grid $point]] < 0} {
            error "$cell: the spec point [dict get $grid $point] is not on the $axis grid"
        }
    }
    return $grid
}

# LOGIC
# A function string is evaluated by expr with each pin replaced by 0 or 1. Outside its pin names
# it may hold only what Liberty, Verilog and expr read alike: the constants 0 and 1, !, &, |, ^,
# parentheses and spaces, so + (OR to Liberty, a sum to Verilog) and ~ are refused. Liberty binds
# ^ before &, where Verilog and expr bind & first, so ^ and & within one pair of parentheses are
# refused too.
proc char::evaluate {expression values} {
    set rest [regsub -all {[A-Za-z_][A-Za-z0-9_]*|\m[01]\M} $expression {}]
    if {[regexp {[^!&|^() ]} $rest character]} {
        error "function '$expression' has '$character', which Liberty, Verilog and expr do not read alike"
    }
    set groups {}
    set levels $rest
    while {[regexp {\([^()]*\)} $levels]} {
        lappend groups {*}[regexp -all -inline {\([^()]*\)} $levels]
        set levels [regsub -all {\([^()]*\)} $levels {}]
    }
    foreach group [lappend groups $levels] {
        if {[string first ^ $group] >= 0 && [string first & $group] >= 0} {
            error "function '$expression' has ^ beside & without parentheses, which Liberty reads apart\
                from Verilog and expr"
        }
    }
    set pins [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]]
    foreach pin $pins {
        if {![dict exists $values $pin]} {
            error "function '$expression' reads $pin, which has no value"
        }
    }
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]}]
    if {[catch {expr [subst $text]} value] || ![string is integer -strict $value]} {
        error "function '$expression' does not evaluate to 0 or 1"
    }
    return [expr {$value ? 1 : 0}]
}

# Every input vector as a pin -> value dict, the first input as the most significant bit.
proc char::vectors {inputs} {
    set count [llength $inputs]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector [dict create]
        set index 0
        foreach pin $inputs {
            dict set vector $pin [expr {($code >> ($count - 1 - $index)) & 1}]
            incr index
        }
        lappend result $vector
    }
    return $result
}

proc char::state_index {inputs vector} {
    set code 0
    foreach pin $inputs {
        set code [expr {($code << 1) | [dict get $vector $pin]}]
    }
    return $code
}

proc char::when {vector} {
    set terms {}
    dict for {pin value} $vector {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Each arc is a dict: input, output, sense, and the side states under which the input switches
# the output, each with the output's direction when the input rises.
proc char::arcs {function} {
    set inputs [dict get $function inputs]
    set arcs {}
    foreach {output expression} [dict get $function outputs] {
        foreach pin $inputs {
            set sides [lsearch -all -inline -not -exact $inputs $pin]
            set states {}
            set senses {}
            foreach side [vectors $sides] {
                set low [evaluate $expression [dict merge $side [dict create $pin 0]]]
                set high [evaluate $expression [dict merge $side [dict create $pin 1]]]
                if {$low == $high} {
                    continue
                }
                lappend states [dict create side $side on_rise [expr {$high ? "rise" : "fall"}]]
                lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
            }
            if {![llength $states]} {
                continue
            }
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create input $pin output $output sense $sense states $states]
        }
    }
    return $arcs
}

# NETLIST
proc char::ports {path cell} {
    set text [limits::read_text $path "$cell: no extracted netlist $path"]
    set text [string map {"\n+" " "} $text]
    if {![regexp -line -nocase "^\\.subckt\\s+[string map {_ \\_} $cell]\\s+(\[^\n\]*)\$" $text -> ports]} {
        error "$cell: $path has no .subckt $cell"
    }
    if {![regexp -line -nocase {^\.ends} $text]} {
        error "$cell: $path has no .ends"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The signal pins must be those of the cell table. VPWR and VGND are needed, and the body pins VPB
# and VNB only where the cell has transistors.
proc char::check_ports {cell ports function} {
    variable power
    variable ground
    set signals [concat [dict get $function inputs] [dict keys [dict get $function outputs]]]
    set supplies [lmap port $ports {expr {$port in [concat $power $ground] ? $port : [continue]}}]
    set others [lmap port $ports {expr {$port in $supplies ? [continue] : $port}}]
    if {[lsort $others] ne [lsort $signals] || "VPWR" ni $supplies || "VGND" ni $supplies} {
        error "$cell: the extracted netlist has ports {$ports}, while the cell table has signals\
            {$signals} and the supplies VPWR and VGND"
    }
    return [lsort $supplies]
}

# DECK
proc char::node {port} {
    variable power
    variable ground
    if {$port in $power} {
        return vpwr
    }
    if {$port in $ground} {
        return 0
    }
    return [string tolower $port]
}

proc char::number {value} {
    return [format %.6g $value]
}

# The PWL of an input that rests at level from time zero.
proc char::level_source {pin level} {
    return "alter @v[string tolower $pin]\[pwl\] = \[ 0 $level 1 $level \]"
}

proc char::models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $path]} {
        error "no model library $path"
    }
    return $path
}

# One instance of the cell per load, each with its own load and its own ammeters on the supply
# and the inputs, all driven by the same ideal sources. One transient then gives every load of a
# slew, and both edges of the arc. The points default to the cell's grid.
proc char::deck {cell corner setting netlist {slews {}} {loads {}} {stretch 1}} {
    variable root
    variable edge_keys
    variable configuration
    variable step_ps
    variable step_share
    variable settle_window_ns
    variable settle_ns_per_pf
    variable spice_options
    set function [function_of $cell]
    if {![llength $slews] || ![llength $loads]} {
        set grid [grid_of $cell]
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
    }
    if {![llength [dict get $function outputs]]} {
        set loads [lrange $loads 0 0]
    }
    set ports [ports $netlist $cell]
    check_ports $cell $ports $function
    set inputs [dict get $function inputs]
    set outputs [dict keys [dict get $function outputs]]
    set vdd [dict get $setting supply]
    set high [number $vdd]
    set half [number [expr {$vdd * [threshold delay]}]]
    set low20 [number [expr {$vdd * [threshold low]}]]
    set high80 [number [expr {$vdd * [threshold high]}]]
    set swing [number [expr {[threshold high] - [threshold low]}]]
    set heaviest [tcl::mathfunc::max {*}$loads]

    set lines [list "$cell characterisation at $corner" \
        ".lib [models] [dict get $setting section]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $setting temperature]"]
    lappend lines ".options [string trim "[limits::spice_options [file join $root $configuration]] $spice_options"]"
    lappend lines "" \
        "* SUPPLY AND INPUTS" \
        "VPWR vpwr 0 $high"
    foreach pin $inputs {
        lappend lines "V[string tolower $pin] [node $pin] 0 PWL(0 0 1 0)"
    }

    # The ammeters are 0 V sources whose positive node is the cell's, so that their currents have
    # the sign of the supply's own.
    lappend lines "" "* CELLS AND LOADS"
    set instance 0
    foreach load $loads {
        incr instance
        set nodes {}
        foreach port $ports {
            set node [node $port]
            if {$node eq "vpwr" || $port in $inputs || $port in $outputs} {
                set node ${node}_$instance
            }
            lappend nodes $node
        }
        lappend lines "Vsupply_$instance vpwr_$instance vpwr 0"
        foreach pin $inputs {
            set node [node $pin]
            lappend lines "Vin_${node}_$instance ${node}_$instance $node 0"
        }
        lappend lines "Xcell_$instance $nodes $cell"
        foreach output $outputs {
            set node [node $output]
            lappend lines "Cload_${node}_$instance ${node}_$instance 0 [number $load]p"
        }
    }

    lappend lines "" ".control" "set num_threads=1" "" "* LEAKAGE"
    set index 0
    foreach vector [vectors $inputs] {
        dict for {pin value} $vector {
            lappend lines [level_source $pin [expr {$value ? $high : 0}]]
        }
        lappend lines "op" "let power = -i(vsupply_1) * $high" \
            "echo \"leakage state=$index power=\$&power\"" "destroy all"
        incr index
    }

    # ARCS
    # The input rises at t1 and falls at t2. Each edge is given the settling time of the heaviest
    # load.
    lappend lines "" "* ARCS"
    foreach arc [arcs $function] {
        set pin [dict get $arc input]
        set source v[string tolower $pin]
        set state 0
        foreach entry [dict get $arc states] {
            dict for {side value} [dict get $entry side] {
                lappend lines [level_source $side [expr {$value ? $high : 0}]]
            }
            set first [dict get $entry on_rise]
            set second [expr {$first eq "rise" ? "fall" : "rise"}]
            set id "[dict get $arc input]:[dict get $arc output]:$state"
            lappend lines "foreach s $slews" \
                " let ramp = \$s * 1e-9 / $swing" \
                " let window = [number [expr {$stretch * $settle_window_ns}]]e-9 +\
                    [number [expr {$stretch * $settle_ns_per_pf}]]e-9 * [number $heaviest] + ramp" \
                " let t1 = 0.2e-9" " let t1e = t1 + ramp" " let t2 = t1e + window" \
                " let t2e = t2 + ramp" " let tend = t2e + window" " let stop = tend + 10e-12" \
                " alter @$source\[pwl\] = \[ 0 0 \$&t1 0 \$&t1e $high \$&t2 $high \$&t2e 0 \]" \
                " let largest = ${step_ps}e-12 + $step_share * ramp" \
                " tran ${step_ps}p \$&stop 0 \$&largest" \
                " let span = window + ramp"
            set instance 0
            foreach load $loads {
                incr instance
                set input [node $pin]_$instance
                set output [node [dict get $arc output]]_$instance
                set ammeter vin_[node $pin]_$instance
                foreach {edge in_edge out_edge from to} [list 1 rise $first t1 t2 2 fall $second t2 tend] {
                    set suffix ${edge}_$instance
                    lappend lines \
                        " meas tran delay$suffix trig v($input) val=$half $in_edge=1 td=\$&$from targ v($output) val=$half $out_edge=1 td=\$&$from" \
                        [expr {$out_edge eq "rise"
                            ? " meas tran slew$suffix trig v($output) val=$low20 rise=1 td=\$&$from targ v($output) val=$high80 rise=1 td=\$&$from"
                            : " meas tran slew$suffix trig v($output) val=$high80 fall=1 td=\$&$from targ v($output) val=$low20 fall=1 td=\$&$from"}] \
                        " meas tran charge$suffix integ i(vsupply_$instance) from=\$&$from to=\$&$to" \
                        " meas tran input_charge$suffix integ i($ammeter) from=\$&$from to=\$&$to" \
                        " meas tran settled$suffix find v($output) at=\$&$to"
                }
                set fields {}
                foreach edge {1 2} {
                    foreach key $edge_keys {
                        lappend fields "$key$edge=\$&$key${edge}_$instance"
                    }
                }
                lappend lines " echo \"arc id=$id slew=\$s load=[number $load] span=\$&span [join $fields { }]\""
            }
            lappend lines " destroy all" "end"
            incr state
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# RESULTS
# Parses the log of a deck into leakage and arc records. Every record that the deck must print is
# checked for, and a missing record or field, or one that is not a number, names the point.
proc char::fields {line what} {
    set values [dict create]
    foreach token [lrange [split [string trim $line] " "] 1 end] {
        if {$token eq ""} {
            continue
        }
        if {![regexp {^([a-z_0-9]+)=(.*)$} $token -> key value]} {
            error "$what: unparsed field '$token' in '$line'"
        }
        dict set values $key $value
    }
    return $values
}

# Tcl takes nan and inf for doubles, and ngspice prints them for a failed measure.
proc char::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc char::need_number {values key what} {
    if {![dict exists $values $key]} {
        error "$what: no $key"
    }
    set value [dict get $values $key]
    if {![is_number $value]} {
        error "$what: $key is '$value', not a number (a failed measure)"
    }
    return $value
}

proc char::parse_log {text cell function grid} {
    variable edge_keys
    set inputs [dict get $function inputs]
    set leakage [dict create]
    set records [dict create]
    foreach line [split $text \n] {
        if {[regexp {^leakage } $line]} {
            set values [fields $line "$cell leakage"]
            set state [need_number $values state "$cell leakage"]
            if {[dict exists $leakage $state]} {
                error "$cell: leakage state $state printed twice"
            }
            dict set leakage $state [need_number $values power "$cell leakage state $state"]
        } elseif {[regexp {^arc } $line]} {
            set values [fields $line "$cell arc"]
            foreach key {id slew load} {
                if {![dict exists $values $key]} {
                    error "$cell: an arc record has no $key: '$line'"
                }
            }
            set key [list [dict get $values id] [number [dict get $values slew]] [number [dict get $values load]]]
            if {[dict exists $records $key]} {
                error "$cell: arc record $key printed twice"
            }
            dict set records $key $values
        }
    }

    set count [llength [vectors $inputs]]
    for {set state 0} {$state < $count} {incr state} {
        if {![dict exists $leakage $state]} {
            error "$cell: no leakage for state $state"
        }
    }

    set arcs {}
    foreach arc [arcs $function] {
        set index 0
        set states {}
        foreach entry [dict get $arc states] {
            set id "[dict get $arc input]:[dict get $arc output]:$index"
            set points [dict create]
            foreach slew [dict get $grid slews] {
                foreach load [dict get $grid loads] {
                    set key [list $id [number $slew] [number $load]]
                    set what "$cell arc $id at slew $slew ns, load $load pF"
                    if {![dict exists $records $key]} {
                        error "$what: no record"
                    }
                    set values [dict get $records $key]
                    set point [dict create span [need_number $values span $what]]
                    foreach edge {1 2} {
                        foreach field $edge_keys {
                            dict set point $field$edge [need_number $values $field$edge $what]
                        }
                    }
                    dict set points [list $slew $load] $point
                }
            }
            lappend states [dict merge $entry [dict create points $points]]
            incr index
        }
        lappend arcs [dict merge $arc [dict create states $states]]
    }
    return [dict create leakage $leakage arcs $arcs]
}

# FIGURES
# Turns the raw records of one arc state into per-edge figures in Liberty's units (ns, pJ, pF),
# keyed by the output's direction. Energy is that drawn from the supply less leakage and, when the
# output rises, less the charge that the load took from it, C (V_end - V_start) VDD. The first
# edge starts on the rail and the second where the first ended, so the part of the load's swing
# that falls outside a window is counted neither in the supply's charge nor in the load's.
proc char::edge_figures {cell entry vdd leakage_after grid} {
    variable settle_tolerance
    set first [dict get $entry on_rise]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set figures [dict create]
    dict for {point values} [dict get $entry points] {
        lassign $point slew load
        foreach edge {1 2} direction [list $first $second] in_edge {rise fall} {
            set target [expr {$direction eq "rise" ? $vdd : 0.0}]
            set settled [dict get $values settled$edge]
            if {abs($settled - $target) > $settle_tolerance * $vdd} {
                return -code error -errorcode {CHAR UNSETTLED} "$cell: at slew $slew ns, load $load pF the output is at $settled V, not\
                    settled at $target V, at the end of the $direction edge"
            }
            set delay [dict get $values delay$edge]
            set slew_out [dict get $values slew$edge]
            # A slow input into a light load can give a negative delay, which Liberty allows.
            if {$slew_out <= 0} {
                error "$cell: at slew $slew ns, load $load pF the $direction edge has slew $slew_out"
            }
            set state_power [dict get $leakage_after $in_edge]
            set energy [expr {-[dict get $values charge$edge] * $vdd - $state_power * [dict get $values span]}]
            if {$direction eq "rise"} {
                set start [expr {$edge == 1 ? 0.0 : [dict get $values settled1]}]
                set energy [expr {$energy - $load * 1e-12 * $vdd * ($settled - $start)}]
            }
            set input [expr {abs([dict get $values input_charge$edge]) / $vdd}]
            dict set figures $direction $point [dict create delay [expr {$delay * 1e9}] \
                slew [expr {$slew_out * 1e9}] energy [expr {$energy * 1e12}] \
                capacitance [expr {$input * 1e12}] input_edge $in_edge]
        }
    }
    return $figures
}

# For each output direction and grid point, the figures of the side state with the largest delay.
# A tie keeps the earlier state.
proc char::worst {states} {
    set result [dict create]
    foreach figures $states {
        dict for {direction points} $figures {
            dict for {point values} $points {
                if {![dict exists $result $direction $point]
                        || [dict get $values delay] > [dict get $result $direction $point delay]} {
                    dict set result $direction $point $values
                }
            }
        }
    }
    return $result
}

proc char::figures {cell parsed vdd {grid {}}} {
    set function [function_of $cell]
    if {![dict size $grid]} {
        set grid [grid_of $cell]
    }
    set inputs [dict get $function inputs]
    set vectors [vectors $inputs]

    set leakage [dict create]
    set total 0.0
    set index 0
    foreach vector $vectors {
        set power [expr {[dict get $parsed leakage $index] * 1e9}]
        dict set leakage $index [dict create when [when $vector] power $power vector $vector]
        set total [expr {$total + $power}]
        incr index
    }

    set arcs {}
    set capacitance [dict create]
    foreach arc [dict get $parsed arcs] {
        set pin [dict get $arc input]
        set states {}
        foreach entry [dict get $arc states] {
            # Leakage of the state that each input edge leaves behind
            set after [dict create]
            foreach {in_edge value} {rise 1 fall 0} {
                set vector [dict merge [dict get $entry side] [dict create $pin $value]]
                dict set after $in_edge [dict get $parsed leakage [state_index $inputs $vector]]
            }
            lappend states [edge_figures $cell $entry $vdd $after $grid]
        }
        set tables [worst $states]
        lappend arcs [dict create input $pin output [dict get $arc output] sense [dict get $arc sense] \
            tables $tables]

        # Pin capacitance at the spec point, the largest over the arc's states and outputs
        set point [list [dict get $grid spec_slew] [dict get $grid spec_load]]
        foreach figures $states {
            dict for {direction points} $figures {
                set edge [dict get $points $point input_edge]
                set value [dict get $points $point capacitance]
                if {![dict exists $capacitance $pin $edge] || $value > [dict get $capacitance $pin $edge]} {
                    dict set capacitance $pin $edge $value
                }
            }
        }
    }
    foreach pin $inputs {
        if {![dict exists $capacitance $pin]} {
            error "$cell: input $pin switches no output, so its capacitance was not measured"
        }
    }
    return [dict create leakage $leakage mean_leakage [expr {$total / [llength $vectors]}] \
        arcs $arcs capacitance $capacitance grid $grid]
}

# RUN
# A deck is written into its own folder and ngspice started there in the background, because it
# writes side files into its working folder. Finishing waits for it and reads the log. A failed
# run, an error line or a failed measure stops it with a message naming the cell, corner and log.
# With messages set, ngspice's warnings go to NAME.err and the run holds that file too.
proc char::start_deck {text folder name {messages 0}} {
    file mkdir $folder
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set errors [expr {$messages ? [list 2> $name.err] : "2>@1"}]
    set failed [catch {open |[list ngspice -b $name.sp > $name.log {*}$errors] w} channel]
    cd $here
    if {$failed} {
        error "ngspice could not be started in $folder ($channel)"
    }
    set run [list $channel [file join $folder $name.log]]
    if {$messages} {
        lappend run [file join $folder $name.err]
    }
    return $run
}

proc char::finish_deck {run what} {
    lassign $run channel log
    if {[catch {close $channel} message]} {
        error "$what: ngspice failed ($message), see $log"
    }
    set text [limits::read_text $log "$what: ngspice left no log $log"]
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|aborted|Timestep too small).*$} $text]
    if {[llength $errors]} {
        error "$what: ngspice reported '[lindex $errors 0]', see $log"
    }
    return $text
}

# The figures of a started deck. Where an output has not settled at the end of an edge, the deck
# runs again with every window twice as long, up to settle_tries runs, because the weakest cells
# at ss need more than the window that suits the rest.
proc char::settled_figures {run cell corner setting netlist folder grid} {
    variable settle_tries
    set function [function_of $cell]
    set stretch 1
    for {set try 1} {1} {incr try} {
        set text [finish_deck $run "$cell at $corner"]
        if {[catch {parse_log $text $cell $function $grid} parsed]} {
            error "$parsed (at $corner, see [lindex $run 1])"
        }
        if {![catch {figures $cell $parsed [dict get $setting supply] $grid} figures options]} {
            return $figures
        }
        if {[dict get $options -errorcode] ne {CHAR UNSETTLED}} {
            return -options $options $figures
        }
        if {$try == $settle_tries} {
            error "$figures (at $corner, after $try runs, the last with windows $stretch times as long,\
                see [lindex $run 1])"
        }
        set stretch [expr {2 * $stretch}]
        set run [start_deck [deck $cell $corner $setting $netlist [dict get $grid slews] [dict get $grid loads] \
            $stretch] $folder $cell]
    }
}

proc char::characterise {cell corner setting netlist folder} {
    set grid [grid_of $cell]
    set run [start_deck [deck $cell $corner $setting $netlist] $folder $cell]
    set figures [settled_figures $run $cell $corner $setting $netlist $folder $grid]
    dict set figures supplies [check_ports $cell [ports $netlist $cell] [function_of $cell]]
    return $figures
}
