source [file join [file dirname [info script]] char.tcl]
source [file join [file dirname [info script]] liberty.tcl]
source [file join [file dirname [info script]] verilog.tcl]
source [file join [file dirname [info script]] refine.tcl]

proc usage {} {
    puts stderr "usage: tclsh char/run.tcl corners
       tclsh char/run.tcl characterise CELL CORNER NETLIST OUT.tcl
       tclsh char/run.tcl liberty CORNER OUT.lib LEF_FOLDER FIGURES.tcl ...
       tclsh char/run.tcl verilog CELL LIBERTY OUT.v
       tclsh char/run.tcl logic CELL ...
       tclsh char/run.tcl refine CELL NETLIST OUT.tcl BUDGET
       tclsh char/run.tcl grids GRIDS.tcl REPORT.md RESULT.tcl ..."
    exit 2
}

# Output goes to a temporary name first, so a failed step leaves no half file.
proc write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

proc main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        corners {
            if {[llength $arguments] != 1} usage
            puts [dict keys [limits::corners [file join $char::root signoff central.limits.toml]]]
        }
        characterise {
            if {[llength $arguments] != 5} usage
            lassign $arguments -> cell corner netlist out
            set corners [limits::corners [file join $char::root signoff central.limits.toml]]
            if {![dict exists $corners $corner]} {
                error "no corner $corner in the locked limits"
            }
            set setting [dict get $corners $corner]
            set folder [file join [file dirname $out] run_$cell]
            set figures [char::characterise $cell $corner $setting $netlist $folder]
            dict set figures cell $cell
            dict set figures corner $corner
            dict set figures setting $setting
            write_atomic $out "$figures\n"
        }
        liberty {
            if {[llength $arguments] < 5} usage
            lassign $arguments -> corner out lef_folder
            set name [file rootname [file tail $out]]
            write_atomic $out [char::liberty $corner $name [lrange $arguments 4 end] $lef_folder]
        }
        verilog {
            if {[llength $arguments] != 4} usage
            lassign $arguments -> cell liberty out
            write_atomic $out [char::verilog $cell $liberty]
        }
        logic {
            puts [lmap cell [lrange $arguments 1 end] {
                expr {[dict size [dict get [char::function_of $cell] outputs]] ? $cell : [continue]}
            }]
        }
        refine {
            if {[llength $arguments] != 5} usage
            lassign $arguments -> cell netlist out budget
            if {![string is integer -strict $budget] || $budget < 1} {
                error "the point budget '$budget' is not a whole number of points"
            }
            set folder [file join [file dirname $out] run_$cell]
            set result [char::refine $cell [char::start_grid $cell] \
                [list char::measure $cell $netlist $folder] $budget]
            write_atomic $out "$result\n"
        }
        grids {
            if {[llength $arguments] < 4} usage
            lassign $arguments -> grids report
            set results [lmap path [lrange $arguments 3 end] {char::read_result $path}]
            set commit [char::run_commit $char::root [list $grids $report]]
            write_atomic $grids [char::grids_file $results $commit]
            write_atomic $report [char::grids_report $results $commit]
        }
        default usage
    }
}

if {[catch {main $argv} message]} {
    puts stderr "char: $message"
    exit 1
}
