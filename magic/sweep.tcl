# Draws every point of one list of sweep/points.txt into IMVT_BUILD/sweep/LIST/gds, and writes
# what each point came to in results.txt there. A point that draws where it should be refused,
# or is refused for another reason, stops the run.

proc main {} {
    global env
    foreach name {IMVT_SWEEP_LIST IMVT_BUILD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set list $env(IMVT_SWEEP_LIST)
    source sweep/setup.tcl
    source magic/point.tcl
    set source sweep/points.txt
    if {[info exists env(IMVT_SWEEP_POINTS)] && $env(IMVT_SWEEP_POINTS) ne ""} {
        set source $env(IMVT_SWEEP_POINTS)
    }
    set points [::sweep::read_points $source $list]

    set folder [file normalize [file join $env(IMVT_BUILD) sweep $list]]
    set scratch [file join $folder tmp]
    file delete -force $scratch
    file mkdir $scratch [file join $folder gds]
    set top [pwd]
    cd $scratch

    set results {}
    set wrong {}
    dict for {name point} $points {
        set primitive [dict get $point primitive]
        set arguments [dict get $point arguments]
        set outcome [dict get $point outcome]
        load $name -silent
        set failed [catch {::imvt::point::$primitive {*}$arguments} shapes]
        if {!$failed && $primitive eq "fet"} {
            set shapes [dict get $shapes shapes]
        }
        if {$outcome eq "drawn"} {
            if {$failed} {
                lappend wrong "$name: $primitive $arguments should draw, and failed with: $shapes"
                continue
            }
            ::imvt::write_hints
            ::imvt::point::boundary
            ::imvt::ports [::sweep::ports $primitive $arguments] $shapes
            gds write $name.gds
            file rename -force $name.gds [file join $folder gds $name.gds]
            lappend results [list $name drawn]
            continue
        }
        lassign $outcome - parameter words
        if {!$failed} {
            lappend wrong "$name: $primitive $arguments drew, where it must be refused on $parameter"
        } elseif {![string match "imvt: $parameter: *" $shapes] || ![string match *$words* $shapes]} {
            lappend wrong "$name: $primitive $arguments was refused with '$shapes', not on $parameter ($words)"
        } else {
            lappend results [list $name refused $shapes]
        }
    }
    cd $top
    file delete -force $scratch

    if {[llength $wrong]} {
        error [join $wrong \n]
    }
    set channel [open [file join $folder results.txt.tmp] w]
    puts $channel [join $results \n]
    close $channel
    file rename -force [file join $folder results.txt.tmp] [file join $folder results.txt]
}

# Magic's quit ends the process with status 0 before any later exit, so an error leaves by exit.
if {[catch main message]} {
    puts stderr "sweep.tcl: $message"
    exit 1
}
quit -noprompt
