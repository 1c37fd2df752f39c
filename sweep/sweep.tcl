# Sourced after tech/template.tcl and magic/imvt.tcl, in tclsh and in Magic alike.

namespace eval sweep {}

# A length one grid step up or down, written as the template writes it (0.18, not 0.180).
proc sweep::step {value steps} {
    return [expr {[::imvt::snap [expr {$value + $steps * $::imvt::grid}]] + 0}]
}

# Every order of fast and slow types for each polarity, from one to three positions, each from
# the output to the rail.
proc sweep::orders {} {
    set orders {}
    foreach {fast slow} {nfet_01v8_lvt nfet_01v8 pfet_01v8 pfet_01v8_hvt} {
        foreach length {1 2 3} {
            for {set code 0} {$code < (1 << $length)} {incr code} {
                set order {}
                for {set position [expr {$length - 1}]} {$position >= 0} {incr position -1} {
                    lappend order [expr {($code >> $position) & 1 ? $slow : $fast}]
                }
                lappend orders $order
            }
        }
    }
    return $orders
}

namespace eval sweep {
    variable seed 20261220

    # Floors and ceilings of the fet's arguments, from the template
    set special [dict get $::imvt::device special_nfet_01v8]
    set special_w [dict get $special wmin]
    set special_l [dict get $special lmax]
    set model_w [dict get $::imvt::device nfet_01v8 wmin]
    set short [dict get $::imvt::rule poly.1a]

    # Values of each parameter, in the order of the primitive's arguments. A combination that
    # a primitive refuses is left out of the sweep's rows and belongs to the past-floor points.
    # The widest W is the widest pfet_01v8 finger of a row cell, and 1.5 um and L 0.5 um stand
    # for wide and long devices.
    variable domains [dict create \
        fet [dict create \
            type {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt} \
            w [list $special_w $model_w [::imvt::finger_max pfet_01v8] 1.5] \
            l [list $short $special_l 0.5] \
            nf {1 2 4} \
            share {none left right both}] \
        guardring [dict create \
            kind {p n} \
            w {floor 2.0} \
            h {floor 2.0}] \
        via [dict create \
            from {li1 met1} \
            to {met1 met2} \
            orientation {h v}] \
        stack [dict create \
            polarity {n p} \
            types [orders] \
            w [list $special_w $model_w [::imvt::finger_max pfet_01v8_hvt] \
                [::imvt::finger_max pfet_01v8]] \
            l [list $short 0.5] \
            chains {1 2 3}] \
    ]

    # Witness devices of the via and guard ring points, by polarity: type, W and L
    variable witness [dict create n [list nfet_01v8 $model_w $short] p [list pfet_01v8 $model_w $short]]

    # Points one grid step past a floor or outside a domain, each with the parameter and the
    # words that its error must name.
    variable past [dict create \
        fet [list \
            [list [list nfet_01v8 [step $special_w -1] $short 1 none] w difftap.2] \
            [list [list nfet_01v8_lvt [step [dict get $::imvt::device nfet_01v8_lvt wmin] -1] $short 1 none] \
                w {no model}] \
            [list [list pfet_01v8 [step [dict get $::imvt::device pfet_01v8 wmin] -1] $short 1 none] w difftap.2] \
            [list [list pfet_01v8_hvt [step [dict get $::imvt::device pfet_01v8_hvt wmin] -1] $short 1 none] \
                w difftap.2] \
            [list [list pfet_01v8 $model_w [step $short -1] 1 none] l poly.1a] \
            [list [list nfet_01v8 $special_w [step $special_l 1] 1 none] l special_nfet_01v8] \
            [list [list nfet_01v8_lvt $model_w $short 0 none] nf {at least 1}] \
            [list [list nfet_01v8_hvt $model_w $short 1 none] type {unknown device type}] \
            [list [list nfet_01v8 $model_w $short 1 top] share {not one of}] \
        ] \
        guardring {
            {{x 2.0 2.0} kind {unknown kind}}
        } \
        via {
            {{met1 met1 h} to {}}
            {{met2 li1 h} from {}}
            {{li1 met3 h} to {}}
            {{poly met1 h} from {}}
            {{li1 met1 d} orientation {}}
        } \
        stack [list \
            [list [list n nfet_01v8 [step $special_w -1] $short 1] w difftap.2] \
            [list [list n {nfet_01v8_lvt nfet_01v8} [step $model_w -1] $short 1] w {no model}] \
            [list [list p {pfet_01v8 pfet_01v8_hvt} [step $model_w -1] $short 1] w difftap.2] \
            [list [list n nfet_01v8_lvt [step [::imvt::finger_max nfet_01v8_lvt] 1] $short 1] w implant_gate_row_edge] \
            [list [list n nfet_01v8 [step [::imvt::finger_max nfet_01v8] 1] $short 1] w gate_row_edge] \
            [list [list p pfet_01v8_hvt [step [::imvt::finger_max pfet_01v8_hvt] 1] $short 1] w implant_gate_row_edge] \
            [list [list p pfet_01v8 [step [::imvt::finger_max pfet_01v8] 1] $short 1] w gate_row_edge] \
            [list [list n {nfet_01v8 nfet_01v8} $special_w [step $special_l 1] 1] l special_nfet_01v8] \
            [list [list p pfet_01v8 $model_w [step $short -1] 1] l poly.1a] \
            [list [list n nfet_01v8_lvt $model_w $short 0] chains {at least 1}] \
            [list [list n {} $model_w $short 1] types {at least one}] \
            [list [list n {nfet_01v8_lvt pfet_01v8} $model_w $short 1] types polarity] \
            [list [list p {pfet_01v8 nfet_01v8_hvt} $model_w $short 1] types {unknown device type}] \
            [list [list x nfet_01v8 $model_w $short 1] polarity {unknown polarity}] \
        ] \
    ]
    unset special special_w special_l model_w short
}

# VALID COMBINATIONS
# A combination is valid where the primitive takes it. imvt::device_of and the floors draw
# nothing, so they run in tclsh too.
proc sweep::valid {primitive values} {
    switch -- $primitive {
        fet {
            lassign $values type w l
            return [expr {![catch {::imvt::device_of $type $w $l}]}]
        }
        guardring {
            return [expr {[lindex $values 0] in {p n}}]
        }
        via {
            lassign $values from to
            set order {li1 met1 met2}
            return [expr {[lsearch $order $from] >= 0 && [lsearch $order $from] < [lsearch $order $to]}]
        }
        stack {
            return [expr {![catch {::imvt::stack_of {*}$values}]}]
        }
        default {
            error "sweep: no primitive '$primitive'"
        }
    }
}

# A guard ring's opening of "floor" is the least that imvt::guardring draws for its kind.
proc sweep::resolve {primitive row} {
    if {$primitive ne "guardring"} {
        return $row
    }
    lassign $row kind w h
    set floor [lindex [::imvt::guardring_floor $kind] 0]
    return [list $kind [expr {$w eq "floor" ? $floor : $w}] [expr {$h eq "floor" ? $floor : $h}]]
}

# Points one grid step inside each floor that a primitive's arguments have, with the parameter
# and rule that its error must name.
proc sweep::past_floors {primitive} {
    variable past
    set entries [dict get $past $primitive]
    if {$primitive eq "guardring"} {
        foreach kind {p n} {
            lassign [::imvt::guardring_floor $kind] floor rule
            set below [::imvt::snap [expr {$floor - $::imvt::grid}]]
            set floor [expr {$floor}]
            lappend entries [list [list $kind $below $floor] w $rule] [list [list $kind $floor $below] h $rule]
        }
    }
    return $entries
}

# Every valid combination of a primitive's domains, in the domains' order.
proc sweep::product {primitive} {
    variable domains
    set rows {{}}
    dict for {name values} [dict get $domains $primitive] {
        set next {}
        foreach row $rows {
            foreach value $values {
                lappend next [concat $row [list $value]]
            }
        }
        set rows $next
    }
    set valid_rows {}
    foreach row $rows {
        set row [resolve $primitive $row]
        if {[valid $primitive $row]} {
            lappend valid_rows $row
        }
    }
    return $valid_rows
}

# PAIRWISE COVERING ARRAY
# Greedy over the valid combinations: each round takes the one that covers most pairs not yet
# covered, ties broken by a generator seeded once, until every pair that some valid combination
# holds is covered.
proc sweep::pairs_of {row} {
    set pairs {}
    set count [llength $row]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lappend pairs [list $first [lindex $row $first] $second [lindex $row $second]]
        }
    }
    return $pairs
}

proc sweep::covering {rows seed} {
    set state [expr {$seed % 2147483647}]
    if {$state <= 0} {
        error "sweep: seed '$seed' must be a positive whole number"
    }
    set uncovered [dict create]
    foreach row $rows {
        foreach pair [pairs_of $row] {
            dict set uncovered $pair 1
        }
    }

    set chosen {}
    while {[dict size $uncovered]} {
        set best {}
        set best_gain 0
        set best_draw 0
        foreach row $rows {
            set gain 0
            foreach pair [pairs_of $row] {
                if {[dict exists $uncovered $pair]} {
                    incr gain
                }
            }
            set state [expr {($state * 16807) % 2147483647}]
            if {$gain > $best_gain || ($gain == $best_gain && $gain > 0 && $state > $best_draw)} {
                set best $row
                set best_gain $gain
                set best_draw $state
            }
        }
        lappend chosen $best
        foreach pair [pairs_of $best] {
            dict unset uncovered $pair
        }
    }
    return $chosen
}

# FET POINTS
# A point with an open side gets a neighbour of one finger there, as a stack would, so that the
# shared diffusion is drawn whole. Its outer terminal takes the net opposite to the point's
# nearest contacted one, so that the pair conducts. Returns the nets of every terminal from the
# left, with "" for the uncontacted ones.
proc sweep::terminals {nf share} {
    set open_left [expr {$share in {left both}}]
    set open_right [expr {$share in {right both}}]
    set nets {}
    if {$open_left} {
        lappend nets S
    }
    for {set index 0} {$index <= $nf} {incr index} {
        if {($index == 0 && $open_left) || ($index == $nf && $open_right)} {
            lappend nets ""
        } else {
            lappend nets [expr {$index % 2 ? "D" : "S"}]
        }
    }
    if {$open_right} {
        lappend nets [expr {($nf - 1) % 2 ? "S" : "D"}]
    }
    return $nets
}

# POINT LIST
# sweep/points.txt holds one point a line: name, primitive, the lists it belongs to (ci, full),
# its arguments, and drawn or {refused PARAMETER WORDS}.
proc sweep::points {} {
    variable domains
    variable past
    variable seed
    set lines {}
    foreach primitive [dict keys $domains] {
        set rows [product $primitive]
        set covering [covering $rows $seed]
        set number 0
        foreach row $rows {
            set lists [expr {$row in $covering ? {ci full} : {full}}]
            lappend lines [list [format sweep_%s_%03d $primitive [incr number]] $primitive $lists $row drawn]
        }
        foreach entry [past_floors $primitive] {
            lassign $entry row parameter words
            lappend lines [list [format sweep_%s_%03d $primitive [incr number]] $primitive {ci full} $row \
                [list refused $parameter $words]]
        }
    }
    return $lines
}

proc sweep::read_points {path list} {
    set points {}
    set number 0
    foreach line [split [::limits::read_text $path "no point list $path"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 5} {
            error "$path:$number: a point needs name, primitive, lists, arguments and outcome"
        }
        lassign $line name primitive lists arguments outcome
        if {![regexp {^sweep_[a-z]+_[0-9]+$} $name] || ![dict exists $::sweep::domains $primitive]} {
            error "$path:$number: '$name' of '$primitive' is not a point of a swept primitive"
        }
        if {$outcome ne "drawn" && ([lindex $outcome 0] ne "refused" || [llength $outcome] != 3)} {
            error "$path:$number: outcome '$outcome' is neither drawn nor refused PARAMETER WORDS"
        }
        if {[dict exists $points $name]} {
            error "$path:$number: point $name is listed twice"
        }
        if {$list in $lists} {
            dict set points $name [dict create primitive $primitive arguments $arguments outcome $outcome]
        }
    }
    if {![dict size $points]} {
        error "$path: no point in list '$list'"
    }
    return $points
}

# PORTS AND DEVICES
# Ports of a point cell in the schematic's order, and its devices with their nets, one entry
# per instance, where a net inside the cell is named after its place.
proc sweep::ports {primitive arguments} {
    switch -- $primitive {
        fet {
            return {G D S B}
        }
        via {
            return {A D S B}
        }
        guardring {
            return [list [expr {[lindex $arguments 0] eq "n" ? "VPWR" : "VGND"}] G D S]
        }
        stack {
            set gates [lmap index [::imvt::indices [lindex $arguments 1]] {expr {"G[incr index]"}}]
            return [concat $gates {D S B}]
        }
    }
    error "sweep: no ports for primitive '$primitive'"
}

proc sweep::devices {primitive arguments} {
    variable witness
    switch -- $primitive {
        via {
            lassign [dict get $witness n] type w l
            return [list [dict create type $type w $w l $l nf 1 drain D gate A source S bulk B]]
        }
        guardring {
            set kind [lindex $arguments 0]
            lassign [dict get $witness [expr {$kind eq "n" ? "p" : "n"}]] type w l
            return [list [dict create type $type w $w l $l nf 1 drain D gate G source S \
                bulk [lindex [ports guardring $arguments] 0]]]
        }
        stack {
            # One nf=1 instance per position and chain, the inner nodes named by chain and place.
            lassign $arguments polarity types w l chains
            set count [llength $types]
            set devices {}
            for {set chain 1} {$chain <= $chains} {incr chain} {
                set upper D
                foreach type $types position [::imvt::indices $types] {
                    set lower [expr {$position == $count - 1 ? "S" : "inner${chain}_[expr {$position + 1}]"}]
                    lappend devices [dict create type $type w $w l $l nf 1 \
                        drain $upper gate G[expr {$position + 1}] source $lower bulk B]
                    set upper $lower
                }
            }
            return $devices
        }
    }
    lassign $arguments type w l nf share
    if {$share eq "none"} {
        return [list [dict create type $type w $w l $l nf $nf drain D gate G source S bulk B]]
    }
    set nets {}
    set index 0
    foreach net [terminals $nf $share] {
        lappend nets [expr {$net eq "" ? "inner$index" : $net}]
        incr index
    }
    set devices {}
    for {set index 0} {$index < [llength $nets] - 1} {incr index} {
        lappend devices [dict create type $type w $w l $l nf 1 \
            drain [lindex $nets $index] gate G source [lindex $nets [expr {$index + 1}]] bulk B]
    }
    return $devices
}

# The devices that a point must extract as, for sweep/check.tcl: the kit's type, one entry per
# instance with its finger count, and "" for a net inside the cell.
proc sweep::expected {primitive arguments} {
    return [expected_of [devices $primitive $arguments]]
}

proc sweep::expected_of {devices} {
    set result {}
    foreach device $devices {
        set entry [dict create type [::imvt::drawn_type [dict get $device type] [dict get $device w]] \
            w [::imvt::snap [dict get $device w]] l [::imvt::snap [dict get $device l]] \
            fingers [dict get $device nf]]
        foreach key {drain gate source bulk} {
            set net [dict get $device $key]
            dict set entry $key [expr {[string match inner* $net] ? "" : $net}]
        }
        lappend result $entry
    }
    return $result
}

# What the device check reads back along the chains of a stack point, or nothing for a point of
# another primitive.
proc sweep::chains {primitive arguments} {
    if {$primitive ne "stack"} {
        return {}
    }
    lassign $arguments polarity types w l chains
    return [dict create polarity $polarity output D rail S \
        types [lmap type $types {::imvt::drawn_type $type $w}] \
        gates [lrange [ports stack $arguments] 0 end-3] chains $chains]
}

# A file written under a temporary name and moved into place, so that a failed step leaves no
# half file.
proc sweep::write {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# DEMONSTRATION CELL
# A three-input NAND on the row with an LLH pull-down and three pfet_01v8 in parallel, drawn by
# magic/demo.tcl from its exported netlist and judged with the sweep's points. It is no library
# cell.
namespace eval sweep {
    variable demo [dict create name demo_nand3_llh ports {A B C VGND VNB VPB VPWR Y} \
        stack [dict create polarity n output Y rail VGND \
            types {nfet_01v8_lvt nfet_01v8_lvt nfet_01v8} gates {A B C} chains 1] \
        devices [list \
            [dict create type nfet_01v8_lvt w 0.42 l 0.15 nf 1 drain Y gate A source inner1 bulk VNB] \
            [dict create type nfet_01v8_lvt w 0.42 l 0.15 nf 1 drain inner1 gate B source inner2 bulk VNB] \
            [dict create type nfet_01v8 w 0.42 l 0.15 nf 1 drain inner2 gate C source VGND bulk VNB] \
            [dict create type pfet_01v8 w 0.42 l 0.15 nf 1 drain Y gate A source VPWR bulk VPB] \
            [dict create type pfet_01v8 w 0.42 l 0.15 nf 1 drain Y gate B source VPWR bulk VPB] \
            [dict create type pfet_01v8 w 0.42 l 0.15 nf 1 drain Y gate C source VPWR bulk VPB]]]
}
