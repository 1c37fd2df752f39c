package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases faults]

# A fault patch must say in its first lines that it is a deliberate test bug, and apply to the
# tree exactly where it was written. patch -F0 refuses fuzz but still moves a hunk by an offset,
# so an offset fails here too.
proc fault_problem {tree path} {
    set handle [open $path]
    set head [lrange [split [read $handle] \n] 0 4]
    close $handle
    if {![string match -nocase "*deliberate test bug*" [join $head " "]]} {
        return "[file tail $path] does not say in its first lines that it is a deliberate test bug"
    }
    set status [catch {exec patch -p1 -F0 --dry-run -d $tree -i $path 2>@1} output]
    if {$status} {
        return "[file tail $path] does not apply without fuzz: [string trim [regsub {child process exited abnormally} $output {}]]"
    }
    if {[regexp -nocase {offset|fuzz} $output]} {
        return "[file tail $path] applies only at an offset: [string trim $output]"
    }
    return {}
}

# FAULTS OF THE PROJECT
set patches [glob -nocomplain -directory [file join $root tests faults] *.patch]
test faults-present "the project has fault patches" -body {
    expr {[llength $patches] > 0}
} -result 1

foreach path [lsort $patches] {
    test faults-[file rootname [file tail $path]] "[file tail $path] applies to the tree exactly" -body {
        fault_problem $root $path
    } -result {}
}

# CASES
test faults-case-clean "a patch written against the tree applies" -body {
    fault_problem [file join $cases tree] [file join $cases clean.patch]
} -result {}

foreach {name message} {
    offset {offset.patch applies only at an offset: *offset 3 lines*}
    fuzz {fuzz.patch does not apply without fuzz: *FAILED*}
    garbled {garbled.patch does not apply without fuzz: *garbage*}
    unmarked {unmarked.patch does not say in its first lines that it is a deliberate test bug}
} {
    test faults-case-$name "a fault patch with a fault ($name) is refused" -body {
        fault_problem [file join $cases tree] [file join $cases $name.patch]
    } -match glob -result $message
}

test faults-case-missing "a missing patch fails" -body {
    fault_problem [file join $cases tree] [file join $cases nokit.patch]
} -returnCodes error -match glob -result {couldn't open *nokit.patch*}

cleanupTests
