source [file join [file dirname [info script]] .. char char.tcl]

namespace eval benches {
    variable generator benches/generate.tcl
}

# CELLS
# Cells with logic: a function with inputs, in the order of the configuration.
proc benches::logic_cells {cells} {
    set found {}
    foreach cell $cells {
        set function [char::function_of $cell]
        if {![llength [dict get $function inputs]]} {
            continue
        }
        if {[dict size [dict get $function outputs]] != 1} {
            error "$cell: the benches time one output per cell, and the cell table gives\
                [dict size [dict get $function outputs]]"
        }
        lappend found $cell
    }
    if {![llength $found]} {
        error "no cell with logic in {$cells}"
    }
    return $found
}

# The subcircuit's ports, in the order of the netlist that xschem exports.
proc benches::ports_of {cell folder} {
    set ports [char::ports [file join $folder $cell.spice] $cell]
    char::check_ports $cell $ports [char::function_of $cell]
    return $ports
}

# The node of each port: rails for supplies, the given nodes for signals.
proc benches::connect {ports nodes} {
    lmap port $ports {
        if {[dict exists $nodes $port]} {
            dict get $nodes $port
        } else {
            char::node $port
        }
    }
}

proc benches::level {value} {
    expr {$value ? "vpwr" : "0"}
}

# Side states named by their inputs, B1C0 for B high and C low.
proc benches::state_name {side} {
    set name ""
    dict for {pin value} $side {
        append name $pin$value
    }
    return $name
}

# One entry per arc and side state: cell, input, output, the side inputs' levels and a node name.
proc benches::arc_instances {cell} {
    set function [char::function_of $cell]
    set entries {}
    foreach arc [char::arcs $function] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        foreach state [dict get $arc states] {
            set side [dict get $state side]
            set name ${cell}_$input
            if {[dict size $side]} {
                append name _[state_name $side]
            }
            lappend entries [dict create cell $cell input $input output $output side $side name $name]
        }
    }
    return $entries
}

proc benches::load {cell} {
    return [char::number [expr {[char::spec_load $cell] * 1e3}]]f
}

# SHARED HEAD
proc benches::head {title} {
    variable generator
    set slew [char::number $char::spec_slew]
    set swing [char::number [expr {[char::threshold high] - [char::threshold low]}]]
    set low [expr {round(100 * [char::threshold low])}]
    set high [expr {round(100 * [char::threshold high])}]
    list "$title, written by $generator" \
        "* Generated from the cell table (char/cells.tcl) and the exported netlists. Edit the generator," \
        "* then run make update-views." \
        "" \
        "* SUPPLY AND INPUT" \
        "* A straight ramp of $slew ns from $low to $high% spans $slew / $swing ns from rail to rail. The input" \
        "* rises at 0.2 ns and falls at 2.2 ns, and every output settles well inside the 2 ns between." \
        ".param ramp=\{${slew}n/$swing\}" \
        ".csparam supply=\{vdd\}" \
        "VDD vpwr 0 \{vdd\}" \
        "VIN in 0 PWL(0 0 0.2n 0 \{0.2n+ramp\} \{vdd\} 2.2n \{vdd\} \{2.2n+ramp\} 0)"
}

proc benches::half {} {
    return "let half = supply * [char::number [char::threshold delay]]"
}

# EDGES
proc benches::edges {cells folder} {
    set lines [head "imvt edge band bench"]
    lappend lines "" "* ARCS" \
        "* One instance per arc and side state, with its own ammeter on the switching pin and the cell's" \
        "* spec load. Side inputs are tied to the rail that lets the pin through, and the node names" \
        "* give their levels. Each instance is listed in arcs below as its cell, its switching pin and" \
        "* its output node."
    set listed {}
    foreach cell [logic_cells $cells] {
        set ports [ports_of $cell $folder]
        foreach entry [arc_instances $cell] {
            set name [dict get $entry name]
            set nodes [dict create [dict get $entry input] ${name}_in [dict get $entry output] $name]
            dict for {pin value} [dict get $entry side] {
                dict set nodes $pin [level $value]
            }
            lappend lines "VIN_$name in ${name}_in 0" "X$name [connect $ports $nodes] $cell" \
                "C$name $name 0 [load $cell]"
            lappend listed $cell [dict get $entry input] $name
        }
        lappend lines ""
    }
    lappend lines ".control" "set num_threads=1" \
        "setcs cells = ( [logic_cells $cells] )" \
        "setcs arcs = ( $listed )" \
        [half]
    return "[join $lines \n][edges_measures]"
}

# FLAVOURS
proc benches::flavours {cells folder} {
    set logic [logic_cells $cells]
    set lines [head "imvt flavour bench"]
    lappend lines "" "* ARCS" \
        "* One instance per arc and side state with the cell's spec load. Side inputs are tied to the" \
        "* rail that lets the pin through. Each instance is listed in arcs below as its cell, its" \
        "* switching pin and its output node."
    set listed {}
    foreach cell $logic {
        set ports [ports_of $cell $folder]
        foreach entry [arc_instances $cell] {
            set name [dict get $entry name]
            set nodes [dict create [dict get $entry input] in [dict get $entry output] $name]
            dict for {pin value} [dict get $entry side] {
                dict set nodes $pin [level $value]
            }
            lappend lines "X$name [connect $ports $nodes] $cell" "C$name $name 0 [load $cell]"
            lappend listed $cell [dict get $entry input] $name
        }
        lappend lines ""
    }

    lappend lines "* INPUT VECTORS" \
        "* One instance per cell and input vector, each with its own supply VDD_CELL_VECTOR, where VECTOR" \
        "* names each input and its level in the cell table's order (A1B0C1). Inputs sit on the rails."
    set vectors {}
    foreach cell $logic {
        set ports [ports_of $cell $folder]
        set function [char::function_of $cell]
        foreach vector [char::vectors [dict get $function inputs]] {
            # ngspice reads a bare 001 in a setcs list as the number 1, so the name holds the pins.
            set code [state_name $vector]
            set supply vpwr_${cell}_$code
            set nodes [dict create VPWR $supply VPB $supply]
            dict for {pin value} $vector {
                dict set nodes $pin [level $value]
            }
            dict set nodes [dict keys [dict get $function outputs]] leak_${cell}_$code
            lappend lines "VDD_${cell}_$code $supply 0 \{vdd\}" "Xleak_${cell}_$code [connect $ports $nodes] $cell"
            lappend vectors $cell $code
        }
        lappend lines ""
    }

    # Functions built in both the fast and the mixed flavour
    set functions {}
    foreach cell $logic {
        lassign [imvt::cell_name $cell] flavour function drive
        if {$flavour eq "f" && "imvt_m__${function}_$drive" in $logic} {
            lappend functions ${function}_$drive
        }
    }
    lappend lines ".control" "set num_threads=1" \
        "setcs functions = ( $functions )" \
        "setcs cells = ( $logic )" \
        "setcs arcs = ( $listed )" \
        "setcs vectors = ( $vectors )" \
        [half]
    return "[join $lines \n][flavours_measures]"
}

# MEASURES
# The part of each deck after its lists, the same for every cell. Both decks time the input's
# edges and each output's edges in the same way.
proc benches::input_edges {} {
    return {* INPUT EDGES
let in_rise = -1
let in_fall = -1
meas tran in_rise when v(in)=$&half rise=1
meas tran in_fall when v(in)=$&half fall=1
}
}

# A failed measure leaves its -1 in place.
proc benches::output_edges {} {
    return {  let out_rise = -1
  let out_fall = -1
  meas tran out_rise when v({$output})=$&half rise=1
  meas tran out_fall when v({$output})=$&half fall=1
  if out_rise < in_rise
    let failed_$cell = 1
    echo "error: the output of $output does not rise through half the supply"
  end
  if out_fall < in_rise
    let failed_$cell = 1
    echo "error: the output of $output does not fall through half the supply"
  end

  let rise = out_rise - in_rise
  if out_rise > in_fall
    let rise = out_rise - in_fall
  end
  let fall = out_fall - in_rise
  if out_fall > in_fall
    let fall = out_fall - in_fall
  end
}
}

proc benches::edges_measures {} {
    return [string map [list @INPUT_EDGES@\n [input_edges] @OUTPUT_EDGES@\n [output_edges]] {

tran 1p 4.2n

@INPUT_EDGES@

* STARTING VALUES
foreach cell $cells
  let failed_$cell = 0
  let rise_$cell = 0
  let fall_$cell = 0
  let band_$cell = 0
end
let k = 1
while k < $#arcs
  let p = k + 1
  setcs key = $arcs[$&k]_$arcs[$&p]
  let rise_$key = 0
  let fall_$key = 0
  let capacitance_$key = 0
  let printed_$key = 0
  let k = k + 3
end

* WORST OVER SIDE STATES
* A failed measure leaves its -1 in place. Each output edge is timed from the input edge just
* before it, so inverting and non-inverting arcs share the loop.
let k = 1
while k < $#arcs
  let p = k + 1
  let o = k + 2
  setcs cell = $arcs[$&k]
  setcs key = {$cell}_$arcs[$&p]
  setcs output = $arcs[$&o]

@OUTPUT_EDGES@
  if rise > rise_$key
    let rise_$key = rise
  end
  if fall > fall_$key
    let fall_$key = fall
  end

  * Charge over swing, rise and fall averaged
  meas tran charge_rise integ i(vin_{$output}) from=0.1n to=2.1n
  meas tran charge_fall integ i(vin_{$output}) from=2.1n to=4.2n
  let capacitance = (charge_rise - charge_fall) / (2 * supply)
  if capacitance > capacitance_$key
    let capacitance_$key = capacitance
  end

  let k = k + 3
end

* WORST OVER ARCS
let k = 1
while k < $#arcs
  let p = k + 1
  setcs cell = $arcs[$&k]
  setcs key = {$cell}_$arcs[$&p]
  let worst = rise_$key
  if fall_$key > worst
    let worst = fall_$key
  end
  if worst > 0
    let band = 100 * abs(rise_$key - fall_$key) / worst
    if band > band_$cell
      let band_$cell = band
    end
  end
  if rise_$key > rise_$cell
    let rise_$cell = rise_$key
  end
  if fall_$key > fall_$cell
    let fall_$cell = fall_$key
  end
  if printed_$key = 0
    let capacitance = capacitance_$key * 1e15
    echo "{$key}_cap_ff = $&capacitance"
    let printed_$key = 1
  end
  let k = k + 3
end

* FIGURES
* The band is the worst of the arcs' bands, while rise and fall are the worst over all arcs.
foreach cell $cells
  if failed_$cell = 0
    let rise = rise_$cell * 1e12
    let fall = fall_$cell * 1e12
    let band = band_$cell
    echo "{$cell}_rise_ps = $&rise"
    echo "{$cell}_fall_ps = $&fall"
    echo "{$cell}_band_pct = $&band"
  end
end
.endc

.end
}]
}

proc benches::flavours_measures {} {
    return [string map [list @INPUT_EDGES@\n [input_edges] @OUTPUT_EDGES@\n [output_edges]] {

tran 1p 4.2n
setcs transient = $curplot

@INPUT_EDGES@

* WORST ARC
* A failed measure leaves its -1 in place. Each output edge is timed from the input edge just
* before it, so inverting and non-inverting arcs share the loop.
foreach cell $cells
  let worst_$cell = 0
  let failed_$cell = 0
end
let k = 1
while k < $#arcs
  let o = k + 2
  setcs cell = $arcs[$&k]
  setcs output = $arcs[$&o]

@OUTPUT_EDGES@
  if rise > worst_$cell
    let worst_$cell = rise
  end
  if fall > worst_$cell
    let worst_$cell = fall
  end

  let k = k + 3
end

* MEAN LEAKAGE
* op opens a plot of its own, so the figures of the transient are read from its plot.
op
foreach cell $cells
  let leakage_$cell = 0
  let count_$cell = 0
end
let k = 1
while k < $#vectors
  let j = k + 1
  setcs cell = $vectors[$&k]
  setcs vector = $vectors[$&j]
  let leakage_$cell = leakage_$cell - supply * i(vdd_{$cell}_$vector)
  let count_$cell = count_$cell + 1
  let k = k + 2
end

* FIGURES
foreach cell $cells
  let failed = {$transient}.failed_$cell
  if failed = 0
    let worst = {$transient}.worst_$cell * 1e12
    echo "{$cell}_worst_ps = $&worst"
  end
  let leakage_$cell = leakage_$cell / count_$cell
  let leakage = leakage_$cell * 1e12
  echo "{$cell}_leak_pw = $&leakage"
end
foreach function $functions
  setcs fast = imvt_f__$function
  setcs mixed = imvt_m__$function
  let ratio = leakage_$mixed / leakage_$fast
  echo "{$function}_leak_ratio = $&ratio"
  let failed = {$transient}.failed_$fast + {$transient}.failed_$mixed
  if failed = 0
    let ratio = {$transient}.worst_$mixed / {$transient}.worst_$fast
    echo "{$function}_delay_ratio = $&ratio"
  end
end
.endc

.end
}]
}

# HOLDING A DECK
# The lines of a deck that the generator would write and the deck lacks, and those it has over,
# each as "missing: LINE" or "extra: LINE".
proc benches::differences {deck expected} {
    set have [split $deck \n]
    set want [split $expected \n]
    set found {}
    foreach line $want {
        if {$line ni $have} {
            lappend found "missing: $line"
        }
    }
    foreach line $have {
        if {$line ni $want} {
            lappend found "extra: $line"
        }
    }
    if {![llength $found] && $deck ne $expected} {
        lappend found "the lines are in another order"
    }
    return $found
}

# MAIN
proc benches::main {arguments} {
    if {[llength $arguments] != 4 || [lindex $arguments 0] ni {edges flavours}} {
        puts stderr "usage: tclsh benches/generate.tcl edges|flavours signoff/NAME.toml NETLIST_FOLDER OUT.sp"
        exit 2
    }
    lassign $arguments bench configuration folder out
    if {[catch {
        set text [$bench [limits::cells $configuration] $folder]
    } message]} {
        puts stderr "benches: $message"
        exit 1
    }
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $out.part $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    benches::main $argv
}
