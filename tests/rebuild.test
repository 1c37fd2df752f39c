package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech limits.tcl]

# Cells that a make -n listing extracts or characterises, other than the one given. An extraction
# that names no cell extracts every cell of its configuration.
proc others {listing cell} {
    set found {}
    foreach line [split $listing \n] {
        if {[regexp {signoff extract (\S+)(.*)$} $line -> configuration rest]} {
            set named [lindex [regexp -all -inline {\S+} $rest] 0]
            if {$named eq "" || [string index $named 0] eq "-" || [string index $named 0] eq "|"} {
                lappend found "every cell of $configuration"
            } elseif {$named ne $cell} {
                lappend found "$named extracted"
            }
        } elseif {[regexp {char/run\.tcl characterise (\S+) (\S+)} $line -> named corner] && $named ne $cell} {
            lappend found "$named characterised at $corner"
        }
    }
    return [lsort -unique $found]
}

# make -n as if the schematic had just been saved, or as the tree stands
proc listing {cell} {
    set saved {}
    if {$cell ne ""} {
        if {![file isfile [file join $::root xschem $cell.sch]]} {
            error "no schematic xschem/$cell.sch"
        }
        set saved [list -W xschem/$cell.sch]
    }
    if {[catch {exec make -C $::root -n {*}$saved characterise liberty verilog 2>@1} output]} {
        error "make -n fails: $output"
    }
    return $output
}

# ONE CELL
# A cell whose layout was drawn again unchanged keeps its old netlist, and make -n lists it until
# its next change, so what the tree lists already is left out. After a clean build that is
# nothing.
foreach cell {imvt_m__inv_1 imvt__tap_1} {
    test rebuild-one-$cell "a new schematic of $cell extracts and characterises $cell alone" -body {
        set output [listing $cell]
        set already [others [listing ""] $cell]
        set added [lmap item [others $output $cell] {expr {$item in $already ? [continue] : $item}}]
        list $added [regexp "signoff extract \\S+ $cell " $output] \
            [regexp "characterise $cell tt " $output] [regexp "characterise $cell ss " $output]
    } -result {{} 1 1 1}
}

# THE CHECK
test rebuild-grouped "an extraction of the whole configuration counts as every cell" -body {
    others "tclsh char/run.tcl characterise imvt_m__inv_1 tt x y\nsignoff extract signoff/central.toml || exit 1" imvt_m__inv_1
} -result {{every cell of signoff/central.toml}}

test rebuild-grouped-options "an extraction with options and no cell counts as every cell" -body {
    others "signoff extract signoff/central.toml --out build/x" imvt_m__inv_1
} -result {{every cell of signoff/central.toml}}

test rebuild-other-cells "other cells extracted or characterised are named, in either order" -body {
    list [others "signoff extract signoff/central.toml imvt_f__inv_1 --out a\ntclsh char/run.tcl characterise imvt_s__inv_1 ss a b" imvt_m__inv_1] \
        [others "tclsh char/run.tcl characterise imvt_s__inv_1 ss a b\nsignoff extract signoff/central.toml imvt_f__inv_1 --out a" imvt_m__inv_1]
} -result {{{imvt_f__inv_1 extracted} {imvt_s__inv_1 characterised at ss}} {{imvt_f__inv_1 extracted} {imvt_s__inv_1 characterised at ss}}}

test rebuild-no-schematic "a cell without a schematic fails" -body {
    listing nokit
} -returnCodes error -result {no schematic xschem/nokit.sch}

# LISTS READ BY THE MAKEFILE
# A copy of the files that the Makefile reads before any rule, with one list emptied.
proc guarded {edit} {
    set copy [file join $::root build tests rebuild guard]
    file delete -force $copy
    file mkdir [file join $copy signoff]
    foreach folder {char tech scripts sweep} {
        file copy [file join $::root $folder] [file join $copy $folder]
    }
    foreach file {Makefile signoff/central.toml signoff/central.limits.toml} {
        file copy [file join $::root $file] [file join $copy $file]
    }
    lassign $edit file pattern
    set path [file join $copy $file]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regsub -all $pattern $text "" text]} {
        error "$file has nothing that matches $pattern"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set status [catch {exec make -C $copy -n cells 2>@1} output]
    list $status [lindex [regexp -inline {\*\*\* (.*)\.  Stop} $output] 1]
}

test rebuild-no-cells "a configuration without cells stops make before any rule" -body {
    guarded {signoff/central.toml {\ncells = \[[^\]]*\]}}
} -result {1 {no cells read from signoff/central.toml}}

test rebuild-no-corners "a limits file without corners stops make before any rule" -body {
    guarded {signoff/central.limits.toml {\[\[corner\]\][^[]*}}
} -result {1 {no corners read from signoff/central.limits.toml}}

# COMMITTED VIEWS
test rebuild-update-views "make update-views copies every built view into the tree it is given" -body {
    set views [file join $::root build tests rebuild views]
    file delete -force $views
    if {[catch {exec make -C $::root update-views VIEWS=$views 2>@1} output]} {
        error "make update-views fails: $output"
    }
    set problems {}
    set copied 0
    foreach folder {lef lib verilog benches reports} {
        foreach path [glob -nocomplain -directory [file join $views $folder] *] {
            incr copied
            set built [lindex [glob -nocomplain [file join $::root build * [file tail $path]] \
                [file join $::root build sizing check [file tail $path]]] 0]
            if {$built eq "" || [exec cat $path] ne [exec cat $built]} {
                lappend problems "$folder/[file tail $path] is not the built file"
            }
        }
    }
    set cells [llength [limits::cells [file join $::root signoff central.toml]]]
    set libraries [llength [glob -directory [file join $::root build lib] *.lib]]
    set reports [llength [glob -directory [file join $::root build sizing check] *_sizing.md]]
    list [expr {$copied - (2 * $cells + 1 + $libraries + 2 + $reports)}] $problems
} -result {0 {}}

cleanupTests
