set folder [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set folder [file normalize [lindex $argv 0]]
}

set passed 0
set failed 0
set results [dict create]

# LISTED MISSES
set misses [dict create]
set listing [file join [file tail $folder] misses]
set path [file join $folder misses]
if {[file exists $path]} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "misses: no reason given for $line"
            incr failed
            continue
        }
        if {[dict exists $misses $name]} {
            puts "misses: $name is listed twice"
            incr failed
            continue
        }
        dict set misses $name $reason
    }
}

# TEST FILES
# Each file runs in its own tclsh, so a file that exits or crashes is caught here and is
# counted as a failure instead of ending the run.
foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set tail [file tail $file]
    set crashed [catch {exec [info nameofexecutable] $file -verbose bpse 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output

    # A test may print the output of a nested tcltest run, so take the summary that comes last.
    set pattern {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$}
    set summaries [regexp -all -inline -line $pattern $output]
    if {[llength $summaries] == 0} {
        puts "$tail: no tcltest summary"
        incr failed
        continue
    }
    lassign [lrange $summaries end-4 end] -> total pass skip fail
    if {$crashed} {
        puts "$tail: tclsh exited with an error"
        incr failed
    }

    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict lappend results $name [list $tail passed]
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            dict lappend results $name [list $tail skipped]
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict lappend results $name [list $tail failed]
        }
    }

    # A skipped test did not run, so it counts as failed.
    incr passed $pass
    incr failed [expr {$skip + $fail}]
}

# REPEATED NAMES
# The misses file names a test without its file, so a name that runs twice fails the run
# rather than letting one result stand for both.
dict for {name runs} $results {
    if {[llength $runs] > 1} {
        set files [lsort -unique [lmap run $runs {lindex $run 0}]]
        puts "repeated: $name runs [llength $runs] times, in [join $files {, }]"
        incr failed
    }
}

# SKIPPED TESTS
dict for {name runs} $results {
    foreach run $runs {
        lassign $run file result
        if {$result eq "skipped" && ![dict exists $misses $name]} {
            puts "skipped: $name in $file counts as failed"
        }
    }
}

# MISSES
# A listed miss that passes is moved from passed to failed, so that each test is counted once.
dict for {name reason} $misses {
    if {![dict exists $results $name]} {
        puts "miss: $name has no result ($reason)"
        incr failed
        continue
    }
    set runs [dict get $results $name]
    if {[llength $runs] > 1} {
        puts "miss: $name runs [llength $runs] times and is not taken as a miss ($reason)"
        continue
    }
    lassign [lindex $runs 0] file result
    if {$result eq "passed"} {
        puts "miss: $name passed, remove it from $listing ($reason)"
        incr passed -1
        incr failed
    } else {
        puts "miss: $name $result ($reason)"
        incr failed -1
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
