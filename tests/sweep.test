package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sweep]
cd $root
source tech/template.tcl
source tech/limits.tcl
namespace eval ::imvt::cell {}
source magic/imvt.tcl
source sweep/sweep.tcl

set scratch [file join $root build test_sweep]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc pairs_covered {rows chosen} {
    set covered [dict create]
    foreach row $chosen {
        foreach pair [sweep::pairs_of $row] {
            dict set covered $pair 1
        }
    }
    set missing 0
    foreach row $rows {
        foreach pair [sweep::pairs_of $row] {
            if {![dict exists $covered $pair]} {
                incr missing
            }
        }
    }
    return $missing
}

# GENERATOR
test sweep-points-committed "sweep/points.txt is what sweep/generate.tcl writes" -body {
    set path [file join $scratch points.txt]
    exec [info nameofexecutable] sweep/generate.tcl $path
    expr {[limits::read_text $path none] eq [limits::read_text sweep/points.txt none]}
} -result 1

test sweep-covering-pairs "the covering array holds every pair that a valid fet combination holds" -body {
    set rows [sweep::product fet]
    set chosen [sweep::covering $rows $sweep::seed]
    list [pairs_covered $rows $chosen] [llength [lmap row $chosen {expr {$row in $rows ? 1 : [continue]}}]] \
        [expr {[llength $chosen] < [llength $rows] / 10}]
} -result {0 20 1}

test sweep-covering-seed "one seed gives one array, and a seed of 0 is refused" -body {
    set rows [sweep::product fet]
    list [expr {[sweep::covering $rows 7] eq [sweep::covering $rows 7]}] [catch {sweep::covering $rows 0}]
} -result {1 1}

# Three factors of two levels need four rows, whichever order the rows come in.
test sweep-covering-orders "three two-level factors take four rows in both orders" -body {
    set rows {}
    foreach a {0 1} {
        foreach b {0 1} {
            foreach c {0 1} {
                lappend rows [list $a $b $c]
            }
        }
    }
    set forward [sweep::covering $rows 11]
    set backward [sweep::covering [lreverse $rows] 11]
    list [llength $forward] [pairs_covered $rows $forward] [llength $backward] [pairs_covered $rows $backward]
} -result {4 0 4 0}

test sweep-valid "floors and ceilings of the fet's arguments" -body {
    lmap row {
        {nfet_01v8_lvt 0.42 0.15 1 none} {nfet_01v8_lvt 0.415 0.15 1 none}
        {nfet_01v8 0.36 0.175 1 none} {nfet_01v8 0.36 0.18 1 none} {nfet_01v8 0.355 0.15 1 none}
        {pfet_01v8_hvt 0.42 0.145 1 none}
    } {sweep::valid fet $row}
} -result {1 0 1 0 0 0}

test sweep-via-order "a via runs from a lower layer to a higher one" -body {
    lmap row {{li1 met2 h} {met1 met1 h} {met2 met1 h}} {sweep::valid via $row}
} -result {1 0 0}

test sweep-guardring-floor "a ring's floor opening is drawn and one grid step less is a past point" -body {
    set floor [expr {[lindex [imvt::guardring_floor p] 0]}]
    list [expr {[list p $floor $floor] in [sweep::product guardring]}] \
        [lindex [sweep::past_floors guardring] 1]
} -result [list 1 [list [list p [imvt::snap [expr {[lindex [imvt::guardring_floor p] 0] - 0.005}]] [expr {[lindex [imvt::guardring_floor p] 0]}]] w psdm.1]]

# FET POINTS
foreach {nf share nets} {
    1 none {S D}
    2 none {S D S}
    1 left {S {} D}
    1 right {S {} D}
    1 both {S {} {} D}
    2 left {S {} D S}
    3 right {S D S {} D}
    4 both {S {} D S D {} S}
} {
    test sweep-terminals-$nf-$share "terminal nets of nf $nf, share $share, with neighbours on open sides" \
        -body [list sweep::terminals $nf $share] -result $nets
}

test sweep-expected-special "four fingers of nfet_01v8 at W 0.36 extract as special_nfet_01v8" -body {
    sweep::expected fet {nfet_01v8 0.36 0.15 4 none}
} -result {{type special_nfet_01v8 w 0.360 l 0.150 fingers 4 drain D gate G source S bulk B}}

test sweep-expected-series "an open left side puts a neighbour in series through an inner net" -body {
    lmap device [sweep::expected fet {pfet_01v8_hvt 0.42 0.15 1 left}] {
        list [dict get $device fingers] [dict get $device drain] [dict get $device source]
    }
} -result {{1 S {}} {1 {} D}}

test sweep-expected-ring "a p ring's witness nfet has its body on the ring" -body {
    dict get [lindex [sweep::expected guardring {p 2.0 2.0}] 0] bulk
} -result VGND

# STACK POINTS
test sweep-orders "every order of fast and slow types, one to three positions, for both polarities" -body {
    set orders [sweep::orders]
    list [llength $orders] [lindex $orders 0] [lindex $orders 7] [lindex $orders 13] [lindex $orders 14] \
        [llength [lsearch -all -inline -exact $orders {nfet_01v8_lvt nfet_01v8_lvt nfet_01v8}]]
} -result {28 nfet_01v8_lvt {nfet_01v8_lvt nfet_01v8_lvt nfet_01v8} {nfet_01v8 nfet_01v8 nfet_01v8} pfet_01v8 1}

test sweep-stack-valid "a stack point is valid where imvt::stack_of takes it" -body {
    lmap row {
        {n {nfet_01v8_lvt nfet_01v8} 0.42 0.15 1} {n {nfet_01v8_lvt nfet_01v8} 0.36 0.15 1}
        {n nfet_01v8 0.36 0.15 2} {n nfet_01v8 0.355 0.15 2} {p pfet_01v8 0.48 0.15 3}
        {p pfet_01v8_hvt 0.485 0.15 1} {n pfet_01v8 0.42 0.15 1} {n nfet_01v8 0.42 0.15 0}
    } {sweep::valid stack $row}
} -result {1 0 1 0 1 0 0 0}

test sweep-stack-ci-orders "the covering array holds every order, the eight nfet orders at length 3 among them" -body {
    set orders {}
    foreach row [sweep::covering [sweep::product stack] $sweep::seed] {
        lappend orders [lindex $row 0]:[lindex $row 1]
    }
    set nfet3 [lsearch -all -inline -glob [lsort -unique $orders] {n:nfet_* nfet_* nfet_*}]
    list [llength [lsort -unique $orders]] [llength $nfet3]
} -result {28 8}

test sweep-stack-ports "a stack point's ports: one gate per position, then D, S and B" -body {
    sweep::ports stack {n {nfet_01v8_lvt nfet_01v8_lvt nfet_01v8} 0.42 0.15 2}
} -result {G1 G2 G3 D S B}

test sweep-stack-devices "one nf=1 instance per position and chain, from D through inner nets to S" -body {
    lmap device [sweep::devices stack {n {nfet_01v8_lvt nfet_01v8} 0.42 0.15 2}] {
        list [dict get $device type] [dict get $device drain] [dict get $device gate] [dict get $device source] \
            [dict get $device nf]
    }
} -result {{nfet_01v8_lvt D G1 inner1_1 1} {nfet_01v8 inner1_1 G2 S 1} {nfet_01v8_lvt D G1 inner2_1 1} {nfet_01v8 inner2_1 G2 S 1}}

test sweep-stack-chains "the chain check reads the kit's types from D to S" -body {
    list [sweep::chains stack {n {nfet_01v8 nfet_01v8} 0.36 0.15 3}] [sweep::chains fet {nfet_01v8 0.42 0.15 1 none}]
} -result {{polarity n output D rail S types {special_nfet_01v8 special_nfet_01v8} gates {G1 G2} chains 3} {}}

# READING
foreach {name message} {
    four_fields "*:1: a point needs name, primitive, lists, arguments and outcome"
    unknown_primitive "*:1: 'sweep_ring_001' of 'ring' is not a point of a swept primitive"
    twice "*:2: point sweep_fet_001 is listed twice"
    outcome "*:1: outcome 'maybe' is neither drawn nor refused PARAMETER WORDS"
    unbalanced "*:1: a point needs name, primitive, lists, arguments and outcome"
    full_only "*: no point in list 'ci'"
    none "no point list *"
} {
    test sweep-read-$name "a point list that can't be taken fails: $name" -body {
        list [catch {sweep::read_points [file join $cases $name.txt] ci} result] [string match $message $result]
    } -result {1 1}
}

test sweep-read-good "a list holds the points named in it" -body {
    dict keys [sweep::read_points [file join $cases good.txt] ci]
} -result {sweep_fet_001 sweep_fet_002}

# MAGIC RUN
# Each case list is drawn by magic/sweep.tcl into its own build folder.
proc draw {name} {
    global env cases scratch
    set build [file join $scratch $name]
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec env IMVT_SWEEP_POINTS=[file join $cases $name.txt] IMVT_SWEEP_LIST=ci \
        IMVT_BUILD=$build magic -dnull -noconsole -rcfile $magicrc magic/sweep.tcl 2>@1} output]
    return [list $status $output $build]
}

test sweep-draw-good "a drawn point writes its GDS and a refusal its message" -body {
    lassign [draw good] status output build
    list $status [file exists [file join $build sweep ci gds sweep_fet_001.gds]] \
        [limits::read_text [file join $build sweep ci results.txt] none]
} -result {0 1 {sweep_fet_001 drawn
sweep_fet_002 refused {imvt: l: L 0.145 is below poly.1a (0.15 um)}
}}

foreach {name pattern} {
    draws_refused "*sweep_fet_001: fet nfet_01v8_lvt 0.42 0.15 1 none drew, where it must be refused on w*"
    refused_drawn "*sweep_fet_001: fet nfet_01v8_lvt 0.415 0.15 1 none should draw, and failed with: imvt: w:*"
    other_parameter "*sweep_fet_001: fet pfet_01v8 0.42 0.145 1 none was refused with 'imvt: l:*', not on w*"
} {
    test sweep-draw-$name "the Magic run stops on a point whose outcome is not the listed one: $name" -body {
        lassign [draw $name] status output build
        list $status [string match $pattern $output] [file exists [file join $build sweep ci results.txt]]
    } -result {1 1 0}
}

# VIEWS
proc views {name} {
    global cases scratch
    set folder [file join $scratch views_$name]
    set status [catch {exec env IMVT_SWEEP_POINTS=[file join $cases $name.txt] \
        [info nameofexecutable] sweep/views.tcl ci $folder 2>@1} output]
    return [list $status $output $folder]
}

test sweep-views-bench "the bench holds the drawn fet point beside one reference instance per device" -body {
    lassign [views good] status output folder
    set deck [limits::read_text [file join $folder currents.sp] none]
    list $status [regexp -all -line {^xrsweep_fet_001_\d+ .* sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15$} $deck] \
        [regexp -line {^echo current_error_pct = } $deck] [string match *sweep_fet_002* $deck]
} -result {0 3 1 0}

test sweep-views-symbol "imvt_fet.sym names special_nfet_01v8 for nfet_01v8 below W 0.42 um" -body {
    lassign [views good] status output folder
    exec scripts/netlist.sh sweep_fet_001 [file join $folder xschem] [file join $folder netlist]
    set netlist [limits::read_text [file join $folder netlist sweep_fet_001.spice] none]
    list [regexp -all -line {^XM\d+ \S+ G \S+ B sky130_fd_pr__special_nfet_01v8 W=0.36 L=0.15 nf=1$} $netlist] \
        [regexp -all -line {__nfet_01v8 } $netlist]
} -result {3 0}

test sweep-views-no-fet "a list without a drawn fet point has no bench and fails" -body {
    set path [file join $scratch via_only.txt]
    set channel [open $path w]
    puts $channel {sweep_via_001 via {ci full} {li1 met1 h} drawn}
    close $channel
    set folder [file join $scratch views_via]
    list [catch {exec env IMVT_SWEEP_POINTS=$path [info nameofexecutable] sweep/views.tcl ci $folder 2>@1} output] \
        [string match "*holds no fet or stack point*" $output]
} -result {1 1}

# WORST FIGURES
# The bench's largest current error, and the report's worst status and largest error over the
# corners, each with unequal values in both orders.
uplevel #0 [list source [file join $root sweep views.tcl]]

foreach {name values} {first_larger {2.5 1} second_larger {1 2.5}} {
    test sweep-bench-worst-$name "the bench prints the larger of two errors: $name" -body {
        set deck [file join $scratch worst_$name.sp]
        set lines [list "* largest of two errors" "v1 a 0 1" "r1 a 0 1" ".control" "op" \
            "let error_a = [lindex $values 0]" "let error_b = [lindex $values 1]" \
            {*}[views::worst {error_a error_b} current_error_pct] ".endc" ".end"]
        write_file $deck [join $lines \n]\n
        regexp -line {^current_error_pct = (\S+)} [exec ngspice -b $deck 2>@1] -> value
        expr {$value}
    } -result 2.5
}

test sweep-report-worst "a point's worst status and largest error over the corners, in both orders" -body {
    global env
    foreach {order values} {forward {tt 2.5 ss 1 ff 0.5} backward {tt 0.5 ss 1 ff 2.5}} {
        foreach {corner value} $values {
            file mkdir [file join $scratch bench_$order $corner]
            write_file [file join $scratch bench_$order $corner run.log] "current_error_sweep_fet_001 = $value\n"
        }
    }
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $python -c [join [list \
        "import sys; sys.path.insert(0, 'sweep'); import report" \
        "checks = lambda items: {'checks': {'drc': {'items': items}}}" \
        "one = checks(\[{'name': 'sweep_fet_001', 'status': 'pass'}, {'name': 'sweep_fet_001/li.3', 'status': 'fail'}\])" \
        "two = checks(\[{'name': 'sweep_fet_001/li.3', 'status': 'fail'}, {'name': 'sweep_fet_001', 'status': 'pass'}\])" \
        "print(report.item_status(one, 'drc', 'sweep_fet_001'), report.item_status(two, 'drc', 'sweep_fet_001'))" \
        "print(*\[max(report.current_errors('$scratch/bench_' + order)\['sweep_fet_001'\].values()) for order in ('forward', 'backward')\])" \
    ] \n]
} -result "fail fail\n2.5 2.5"

# REPORT
proc report {args} {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set status [catch {exec $python sweep/report.py {*}$args 2>@1} output]
    return [list $status $output]
}


set outcomes [write_file [file join $scratch outcomes.txt] "sweep_fet_001 drawn\n"]
set check [write_file [file join $scratch check.txt] "1 points checked, 0 findings\n"]
set input [write_file [file join $scratch input.gds] "layout\n"]
set input_name [string range $input [string length $root/] end]

foreach {name text pattern} {
    garbled "\{\"verdict\": " "*is not JSON*"
    no_inputs "\{\"verdict\": \"PASS\", \"checks\": \{\}\}" "*has no 'inputs'*"
    changed "\{\"verdict\": \"PASS\", \"inputs\": \{\"INPUT\": \"0000\"\}, \"checks\": \{\"drc\": \{\"status\": \"pass\"\}, \"lvs\": \{\"status\": \"pass\"\}, \"pex\": \{\"status\": \"pass\"\}, \"spec\": \{\"status\": \"pass\"\}\}\}" "*inputs differ from the tree since the run: INPUT*"
    no_check "\{\"verdict\": \"PASS\", \"inputs\": \{\"INPUT\": \"0000\"\}, \"checks\": \{\"drc\": \{\"status\": \"pass\"\}\}\}" "*has no status of check 'lvs'*"
} {
    test sweep-report-$name "the full run's results are not written from an unusable report: $name" -body {
        set json [write_file [file join $scratch $name.json] [string map [list INPUT $input_name] $text]]
        set pattern [string map [list INPUT $input_name] $pattern]
        set output [file join $scratch $name.tsv]
        lassign [report results --points [file join $cases good.txt] --outcomes $outcomes --report $json \
            --check $check --bench $scratch --output $output] status message
        list $status [string match $pattern $message] [file exists $output]
    } -result {1 1 0}
}

test sweep-report-summary "a device check without its closing line is not taken" -body {
    set good [write_file [file join $scratch good.json] "\{\"verdict\": \"PASS\", \"inputs\": \{\"$input_name\": \"[exec sha256sum $input | cut -d { } -f 1]\"\}, \"checks\": \{\"drc\": \{\"status\": \"pass\"\}, \"lvs\": \{\"status\": \"pass\"\}, \"pex\": \{\"status\": \"pass\"\}, \"spec\": \{\"status\": \"pass\"\}\}\}"]
    set cut [write_file [file join $scratch cut.txt] "sweep_fet_001: 1 of nfet_01v8\n"]
    lassign [report results --points [file join $cases good.txt] --outcomes $outcomes --report $good \
        --check $cut --bench $scratch --output [file join $scratch cut.tsv]] status message
    list $status [string match "*no closing line*" $message]
} -result {1 1}

test sweep-report-missing-row "the report refuses a full run without a row for every point" -body {
    set table [write_file [file join $scratch table.tsv] "# Generated by sweep/report.py from the signoff run of signoff/primitives.toml -D list=full at commit 0000000 (drc pass); do not edit.\n"]
    set demo [write_file [file join $scratch demo.txt] \
        "sites 5 width 2.300 left 0.230 right 1.955 span 2.090 pitches {0.480 0.565} strap {0.210 1.625 1.475 1.855}\n"]
    lassign [report report --points [file join $cases good.txt] --outcomes $outcomes --table $table \
        --demo $demo --output [file join $scratch report.md]] status message
    list $status [string match "*no row for sweep_fet_001, sweep_fet_002*" $message]
} -result {1 1}

# The demonstration cell's figures come from its Magic run, and its results from the full run.
test sweep-report-demo-keys "the report refuses the demonstration cell's figures without its span" -body {
    set demo [write_file [file join $scratch demo_short.txt] \
        "sites 5 width 2.300 left 0.230 right 1.955 pitches {0.480 0.565} strap {0.210 1.625 1.475 1.855}\n"]
    set table [file join $root reports primitive_sweep_full.tsv]
    lassign [report report --outcomes [file join $root build sweep ci results.txt] --table $table \
        --demo $demo --output [file join $scratch report.md]] status message
    list $status [string match "*demo_short.txt: keys left pitches right sites strap width, not*" $message]
} -result {1 1}

test sweep-report-demo-row "the report refuses a full run without the demonstration cell's row" -body {
    set table [file join $scratch no_demo.tsv]
    set lines [split [limits::read_text [file join $root reports primitive_sweep_full.tsv] none] \n]
    write_file $table [join [lsearch -all -inline -not -glob $lines demo_nand3_llh*] \n]
    set demo [write_file [file join $scratch demo.txt] \
        "sites 5 width 2.300 left 0.230 right 1.955 span 2.090 pitches {0.480 0.565} strap {0.210 1.625 1.475 1.855}\n"]
    lassign [report report --outcomes [file join $root build sweep ci results.txt] --table $table \
        --demo $demo --output [file join $scratch report.md]] status message
    list $status [string match "*no row for demo_nand3_llh*" $message]
} -result {1 1}

# HAND COUNT
# sweep_fet_009 is nfet_01v8 at W 0.36 um, L 0.15 um, nf 4 and no open side, so its extracted
# netlist must hold four special_nfet_01v8 of w 0.36 between D and S, gate G, body B, and
# nothing else. make sweep-check writes the netlist before the unit tests run.
test sweep-hand-count "the device check counts sweep_fet_009's fingers as a hand count does" -body {
    set path [file join $root build extracted sweep_fet_009.spice]
    set devices [regexp -all -inline -line {^X\S+ .*$} [limits::read_text $path "no netlist $path"]]
    set hand [lrepeat 4 {special_nfet_01v8 0.36 0.15 G {D S} B}]
    set read [lmap line $devices {
        regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) .* w=(\S+) l=(\S+)} $line -> drain gate source bulk type w l
        list $type $w $l $gate [lsort [list $drain $source]] $bulk
    }]
    uplevel #0 [list source [file join $root sweep check.tcl]]
    set expected [list sweep_fet_009 [sweep::expected fet {nfet_01v8 0.36 0.15 4 none}]]
    set table [write_file [file join $scratch hand.txt] "$expected\n"]
    set result [sweep::check::run $table [file dirname $path] sweep_fet_009]
    list [expr {$read eq $hand}] [dict get $result checked] [dict get $result findings] [dict get $result errors]
} -result {1 1 {} {}}

# FULL RUN RECIPE
# make sweep-full on the covering array, with its table and report written into build/. It names
# the run by its commit, so it needs a tree without changes to tracked files.
test sweep-full-recipe "make sweep-full writes a results table and a report that name the run" -body {
    set table [file join $scratch full.tsv]
    set report [file join $scratch full.md]
    exec make -s sweep-full FULL_LIST=ci FULL_TABLE=$table FULL_REPORT=$report >@ stdout 2>@ stderr
    set lines [split [limits::read_text $table none] \n]
    list [regexp {^# Generated by sweep/report.py .* -D list=ci at commit \w+ \(drc pass, lvs open, pex pass, spec pass\)} \
            [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^sweep_\w+\tdrawn\tpass\tpass\tpass\t}]] \
        [string match "*Signoff run of list ci*" [limits::read_text $report none]]
} -result {1 114 1}

file delete -force $scratch
cleanupTests
