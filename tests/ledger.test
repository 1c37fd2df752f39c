package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set folder [file dirname [file normalize [info script]]]
set all [file join $folder all.tcl]
set suites [file join $folder cases ledger]

# HELPERS
proc run_suite {suite} {
    global all suites
    if {[catch {exec [info nameofexecutable] $all [file join $suites $suite] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

# Exit status, closing line and the lines all.tcl adds of its own
proc tally {suite} {
    lassign [run_suite $suite] status output
    set lines [split $output \n]
    set notes {}
    foreach line $lines {
        if {[regexp {^(miss|misses|skipped|repeated): } $line]
                || [regexp {^\S+\.test: (no tcltest summary|tclsh exited with an error)$} $line]} {
            lappend notes $line
        }
    }
    list $status [lindex $lines end] $notes
}

# LISTED MISSES
test ledger-suite-mixed {a listed miss that fails is counted once, as a miss} -body {
    tally mixed
} -result {1 {1 passed, 1 failed} {{miss: ledger-known failed (the reference value is not settled)}}}

test ledger-suite-stale {a listed miss that passes fails the run} -body {
    tally stale
} -result {1 {1 passed, 1 failed} {{miss: ledger-fixed passed, remove it from stale/misses (the reference value is not settled)}}}

test ledger-suite-absent {a listed miss that does not run fails the run} -body {
    tally absent
} -result {1 {1 passed, 1 failed} {{miss: ledger-gone has no result (the test was removed)}}}

test ledger-suite-unreasoned {a misses line without a reason fails and lists nothing} -body {
    tally unreasoned
} -result {1 {1 passed, 2 failed} {{misses: no reason given for ledger-known}}}

test ledger-suite-relisted {a name listed twice fails the run} -body {
    tally relisted
} -result {1 {0 passed, 1 failed} {{misses: ledger-known is listed twice} {miss: ledger-known failed (the reference value is not settled)}}}

# TESTS THAT DO NOT RUN
test ledger-suite-skipped {a skipped test fails unless it is listed} -body {
    tally skipped
} -result {1 {1 passed, 1 failed} {{skipped: ledger-skipped in skipped.test counts as failed} {miss: ledger-skipped-known skipped (the reference value is not settled)}}}

test ledger-suite-early {a file that exits before its summary fails, and its listed miss has no result} -body {
    tally early
} -result {1 {0 passed, 2 failed} {{early.test: no tcltest summary} {miss: ledger-known has no result (the reference value is not settled)}}}

test ledger-suite-crashed {a file whose tclsh ends in an error after its summary fails} -body {
    tally crashed
} -result {1 {1 passed, 1 failed} {{crashed.test: tclsh exited with an error}}}

# REPEATED NAMES
test ledger-suite-repeated {a name run in two files fails the run and is not taken as a miss} -body {
    tally repeated
} -result {1 {3 passed, 3 failed} {{repeated: ledger-twin runs 2 times, in first.test, second.test} {repeated: ledger-known-twin runs 2 times, in first.test, second.test} {miss: ledger-known-twin runs 2 times and is not taken as a miss (the reference value is not settled)}}}

# CLEAN SUITES
test ledger-suite-clean {a suite of passes over two files exits 0} -body {
    tally clean
} -result {0 {3 passed, 0 failed} {}}

# The file has no configure line. Tcltest still reads -verbose from argv the first time an
# option is looked up, so its passes are recorded by name.
test ledger-suite-quiet {a file without configure still reports its passes by name} -body {
    tally quiet
} -result {1 {1 passed, 1 failed} {{miss: ledger-fixed passed, remove it from quiet/misses (the reference value is not settled)}}}

cleanupTests
