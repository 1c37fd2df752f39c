package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases tour]
set work [file join $root build tests tour]
set generator [file join $root block tour.tcl]
file delete -force $work
file mkdir $work
source $generator

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc netlist {name} {
    tour::netlist tour [limits::cells [file join $::cases $name.toml]]
}

# The generator as make runs it, with its exit status, message and whether it left a file.
proc generate {config out} {
    set status [catch {exec [info nameofexecutable] $::generator $config tour $out 2>@1} message]
    regsub {\n?child process exited abnormally$} $message {} message
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    return [list $code $message [file exists $out] [file exists $out.tmp]]
}

# STAND-IN FUNCTIONS
# A constant cell and a three-input gate, not built yet, as the tables of later steps give them.
dict set char::functions conb [dict create about "Constants." inputs {} outputs {HI 1 LO 0}]
dict set char::functions nand3 [dict create about "NAND3." inputs {A B C} outputs {Y "!(A&B&C)"}]

# CELL LISTS
test tour-one-cell "one cell with an input: the whole chain from tour_in to tour_out" -body {
    netlist one_cell
} -result [join {
    "module tour (tour_in, tour_out);"
    "  input tour_in;"
    "  output tour_out;"
    ""
    "  imvt_f__inv_1 u0_imvt_f__inv_1 (.A(tour_in), .Y(tour_out));"
    "endmodule"
} \n]\n

test tour-no-inputs "a cell without pins is placed with no connection, and the module has no port" -body {
    netlist no_inputs
} -result [join {
    "module tour ();"
    ""
    "  imvt__tap_1 u0_imvt__tap_1 ();"
    "endmodule"
} \n]\n

test tour-constant-first "a cell without inputs puts every output on a port, so the chain starts at tour_in" -body {
    netlist constant_first
} -result [join {
    "module tour (tour_in, u0_imvt__conb_1_HI, u0_imvt__conb_1_LO, tour_out);"
    "  input tour_in;"
    "  output u0_imvt__conb_1_HI;"
    "  output u0_imvt__conb_1_LO;"
    "  output tour_out;"
    ""
    "  imvt__conb_1 u0_imvt__conb_1 (.HI(u0_imvt__conb_1_HI), .LO(u0_imvt__conb_1_LO));"
    "  imvt_f__inv_1 u1_imvt_f__inv_1 (.A(tour_in), .Y(tour_out));"
    "endmodule"
} \n]\n

test tour-three-inputs "the first input carries the chain, the other two come from ports" -body {
    netlist three_inputs
} -result [join {
    "module tour (tour_in, u1_imvt_m__nand3_1_B, u1_imvt_m__nand3_1_C, tour_out);"
    "  input tour_in;"
    "  input u1_imvt_m__nand3_1_B;"
    "  input u1_imvt_m__nand3_1_C;"
    "  output tour_out;"
    "  wire u0_imvt_f__inv_1_Y;"
    "  wire u1_imvt_m__nand3_1_Y;"
    ""
    "  imvt_f__inv_1 u0_imvt_f__inv_1 (.A(tour_in), .Y(u0_imvt_f__inv_1_Y));"
    "  imvt_m__nand3_1 u1_imvt_m__nand3_1 (.A(u0_imvt_f__inv_1_Y), .B(u1_imvt_m__nand3_1_B), .C(u1_imvt_m__nand3_1_C), .Y(u1_imvt_m__nand3_1_Y));"
    "  imvt_s__inv_1 u2_imvt_s__inv_1 (.A(u1_imvt_m__nand3_1_Y), .Y(tour_out));"
    "endmodule"
} \n]\n

test tour-unknown-cell "a cell whose function the characteriser does not know is named" -body {
    list [catch {netlist unknown_cell} message] $message
} -result {1 {imvt_f__nand9_1: no function 'nand9' in the cell table (char/cells.tcl)}}

test tour-not-a-cell-name "a name outside the library's pattern is refused" -body {
    list [catch {netlist not_a_cell} message] $message
} -result {1 {'nokit_inv_1' is not a cell name of the form imvt_F__FUNCTION_DRIVE or imvt__FUNCTION_DRIVE}}

test tour-twice "a cell listed twice is refused" -body {
    list [catch {netlist twice} message] $message
} -result {1 {tour: a cell is listed twice}}

test tour-module-name "a module name that Verilog does not take is refused" -body {
    list [catch {tour::netlist 1tour {imvt_f__inv_1}} message] $message
} -result {1 {'1tour' is not a Verilog module name}}

# CONFIGURATIONS
test tour-cells-other-table "only the library table's cells are read, comments aside" -body {
    list [limits::cells [file join $cases other_table.toml]] [limits::cells [file join $cases constant_first.toml]]
} -result {{imvt_s__inv_1 imvt_f__inv_1} {imvt__conb_1 imvt_f__inv_1}}

foreach {name message} {
    unquoted " line 2: cells holds 'imvt_m__inv_1', not a quoted string"
    empty ": the \\\[library\\\] cell list is empty"
    no_library " has no \\\[library\\\] cells"
    unclosed " line 2: the array cells is not closed"
} {
    test tour-cells-$name "a cell list that can't be read fails: $name" -body {
        set path [file join $cases $name.toml]
        list [catch {limits::cells $path} result] [string match "$path$message" $result] $result
    } -result [list 1 1 [string map {\\ {}} "[file join $cases $name.toml]$message"]]
}

test tour-cells-missing "a configuration that is not there fails" -body {
    list [catch {limits::cells [file join $cases none.toml]} message] $message
} -result [list 1 "no configuration [file join $cases none.toml]"]

# COMMAND LINE
test tour-command-writes "the command writes the netlist with its generator line" -body {
    set out [file join $work one_cell.v]
    set status [generate [file join $cases one_cell.toml] $out]
    list $status [lindex [split [read_text $out] \n] 0]
} -result [list {0 {} 1 0} "// Generated by block/tour.tcl from [file join $cases one_cell.toml]; do not edit."]

test tour-command-fails "an unknown cell exits 1 and leaves no file" -body {
    generate [file join $cases unknown_cell.toml] [file join $work unknown_cell.v]
} -result {1 {tour: imvt_f__nand9_1: no function 'nand9' in the cell table (char/cells.tcl)} 0 0}

test tour-command-usage "a wrong argument count exits 2" -body {
    set status [catch {exec [info nameofexecutable] $generator signoff/central.toml 2>@1} message]
    list [lindex $::errorCode 2] $message
} -result {2 {usage: tclsh block/tour.tcl signoff/NAME.toml MODULE OUT.v
child process exited abnormally}}

# THE CENTRAL TOUR
# Yosys links the central netlist against the committed Liberty, so every pin that the generator
# names exists, and every cell of signoff/central.toml is an instance once. The expected cells are
# written out here, not read through limits::cells, which the generator uses.
test tour-central-links "the central tour links against the library's Liberty" -body {
    set out [file join $work central_tour.v]
    generate [file join $root signoff central.toml] $out
    set libraries [lsort [glob -directory [file join $root lib] *__tt.lib]]
    set script [join [concat [lmap library $libraries {list read_liberty -lib $library}] \
        [list "read_verilog $out" "hierarchy -check -top tour" "stat"]] "; "]
    set log [exec yosys -q -p $script -l [file join $work yosys.log] 2>@1]
    set counted {}
    foreach line [split [read_text [file join $work yosys.log]] \n] {
        if {[regexp {^\s+(\d+)\s+(imvt\S+)$} $line -> count cell]} {
            lappend counted $cell $count
        }
    }
    lsort -stride 2 $counted
} -result [lsort -stride 2 {
    imvt_f__inv_1 1
    imvt_m__inv_1 1
    imvt_s__inv_1 1
    imvt_f__nand3_1 1
    imvt_m__nand3_1 1
    imvt_s__nand3_1 1
    imvt__tap_1 1
    imvt__fill_1 1
    imvt__fill_2 1
}]

# PLATFORM TRACKS
# OpenROAD runs the platform's make_tracks.tcl on an empty block, and its track grids are held to
# the template's li1, met1 and met2 tracks.
test tour-platform-tracks "the platform's tracks are the template's" -body {
    set site [file join $work imvt7t.lef]
    exec tclsh [file join $root scripts site_lef.tcl] $site
    set script [file join $work tracks.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef" \
        "read_lef $site" \
        {set db [ord::get_db]} \
        {set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] tracks]} \
        {set die [odb::Rect]} \
        {$die init 0 0 20000 20000} \
        {$block setDieArea $die} \
        "set ::env(PLATFORM_DIR) [file join $root platform imvt]" \
        {source $::env(PLATFORM_DIR)/make_tracks.tcl} \
        {foreach grid [$block getTrackGrids] {puts "grid [[$grid getTechLayer] getName] [$grid getGridPatternX 0] [$grid getGridPatternY 0]"}} \
    ] \n]
    close $handle
    set output [exec openroad -no_init -exit $script 2>@1]
    set found {}
    foreach {-> layer x_origin x_count x_step y_origin y_count y_step} [regexp -all -inline -line \
            {^grid (\S+) (\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$} $output] {
        if {$layer in {li1 met1 met2}} {
            lappend found $layer [lmap value [list $x_origin $x_step $y_origin $y_step] {format %.3f [expr {$value / 1000.0}]}]
        }
    }
    lsort -stride 2 $found
} -result [lsort -stride 2 [concat {*}[lmap layer {li1 met1 met2} key {li_track met1_track met2_track} {
    list $layer [lmap value [concat [dict get $imvt::row ${key}_x] [dict get $imvt::row ${key}_y]] {format %.3f $value}]
}]]]

# PICTURES
proc picture {layout layers out} {
    set status [catch {exec $::env(PYTHON_EXE) [file join $::root scripts picture.py] $layout $layers $out 2>@1} message]
    regsub {\n?child process exited abnormally$} $message {} message
    return [list $status $message [file exists $out]]
}

# A block of one placed cell, with a met1 wire of its own where wire is set
proc block_layout {name instances wire} {
    set layout [file join $::work $name.gds]
    exec $::env(PYTHON_EXE) -c "import klayout.db as db
layout = db.Layout()
top = layout.create_cell('$name')
if $instances:
    cell = layout.create_cell('leaf')
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 460, 2380))
for index in range($instances):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 460, 0)))
if $wire:
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 3000, 2000, 3140))
layout.write('$layout')"
    return $layout
}

test tour-picture "a block with placed cells and a wire is drawn to a PNG" -body {
    set out [file join $work block.png]
    set result [picture [block_layout block 2 1] $::env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp $out]
    set handle [open $out rb]
    set signature [read $handle 8]
    close $handle
    list [lindex $result 0] [lindex $result 2] [expr {$signature eq "\x89PNG\r\n\x1a\n"}]
} -result {0 1 1}

test tour-picture-unplaced "a layout that places no cells fails and writes nothing" -body {
    set layout [block_layout empty 0 1]
    picture $layout $::env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp [file join $work empty.png]
} -result [list 1 "picture.py: empty in [file join $work empty.gds] places no cells" 0]

test tour-picture-unrouted "a layout whose top cell has no wires fails and writes nothing" -body {
    set layout [block_layout unrouted 2 0]
    picture $layout $::env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp [file join $work unrouted.png]
} -result [list 1 "picture.py: unrouted in [file join $work unrouted.gds] has no wires of its own" 0]

# make, which CI runs before the tests, draws every tour's picture after its routed GDS.
test tour-picture-built "make drew the routed central tour after its GDS" -body {
    set png [file join $root build pictures central_tour.png]
    set gds [file join $root build flow central_tour results imvt central_tour base 6_final.gds]
    foreach path [list $png $gds] {
        if {![file isfile $path]} {
            error "no [string range $path [string length $root/] end]: run make"
        }
    }
    set handle [open $png rb]
    set signature [read $handle 8]
    close $handle
    list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] [expr {[file mtime $png] >= [file mtime $gds]}]
} -result {1 1}

test tour-picture-missing "a missing layout fails and writes nothing" -body {
    set layout [file join $work none.gds]
    picture $layout $::env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp [file join $work none.png]
} -result [list 1 "picture.py: no file [file join $work none.gds]" 0]

cleanupTests
