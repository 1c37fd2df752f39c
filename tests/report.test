package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases report]
set work [file join $root build tests report]
set writer [file join $root scripts central_report.tcl]
file delete -force $work

# RUN FOLDERS
# A folder laid out as signoff run leaves build/signoff/central, from a values.csv case, the
# committed log excerpts and a report.json case. A log can be left without one figure.
proc run_folder {name values {json report} {dropped {}}} {
    set spec [file join $::work $name central spec]
    file mkdir $spec
    file copy [file join $::cases $values.csv] [file join $spec values.csv]
    file copy [file join $::cases $json.json] [file join $spec .. report.json]
    foreach bench {edges flavours} {
        foreach corner {tt ss} {
            set folder [file join $spec $bench $corner]
            file mkdir $folder
            set handle [open [file join $::cases ${bench}_$corner.txt]]
            set lines [split [read $handle] \n]
            close $handle
            set lines [lsearch -all -inline -not -regexp $lines "^$dropped = "]
            set handle [open [file join $folder run.log] w]
            puts -nonewline $handle [join $lines \n]
            close $handle
        }
    }
    return [file join $spec values.csv]
}

proc write_report {values output} {
    set status [catch {exec [info nameofexecutable] $::writer $values $output 2>@1} message]
    regsub {\n?child process exited abnormally$} $message {} message
    return [list $status $message]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc shown {path} {
    string range $path [string length $::root/] end
}

# GOOD RUN
set good_output [file join $work good central.md]
set good [write_report [run_folder good good] $good_output]

test report-good-status "a complete run folder gives a report" -body {
    set good
} -result [list 0 "central_report: wrote [shown $good_output]"]

test report-good-cells "each cell's figures and band limits at each corner" -body {
    lsearch -all -inline -glob [split [read_text $good_output] \n] {| ?? | imvt_*}
} -result [list \
    {| tt | imvt_f__inv_1 | 93.3 | 86.8 | 6.9 | at most 10 | met | 170.5 | A 2.49 |} \
    {| tt | imvt_m__inv_1 | 94.4 | 92.1 | 2.4 | at most 10 | met | 164.8 | A 2.64 |} \
    {| tt | imvt_s__inv_1 | 116.8 | 102.7 | 12.1 | at most 10 | not met | 5.8 | A 2.71 |} \
    {| ss | imvt_f__inv_1 | 113.2 | 125.9 | 10.1 | at most 25 | met | 1288.9 | A 2.45 |} \
    {| ss | imvt_m__inv_1 | 114.9 | 129.8 | 11.5 | at most 25 | met | 1259.2 | A 2.60 |} \
    {| ss | imvt_s__inv_1 | 161.8 | 152.3 | 5.9 | at most 25 | met | 3.8 | A 2.63 |}]

test report-good-ratios "both ratios and their limits at each corner" -body {
    lsearch -all -inline -glob [split [read_text $good_output] \n] {| ?? | inv_1 *}
} -result [list \
    {| tt | inv_1 | 0.967 | at most 0.99 | met | 1.012 | at most 1.2 | met |} \
    {| ss | inv_1 | 0.977 | at most 0.99 | met | 1.031 | at most 1.2 | met |}]

test report-good-missed "the rows not met are listed" -body {
    lsearch -all -inline -glob [split [read_text $good_output] \n] {- *}
} -result {{- imvt_s__inv_1 has a band of 12.1% at tt (at most 10).}}

test report-good-run "the run is named by its command, date, verdict, commit and tree" -body {
    set pattern {made by `signoff run signoff/central.toml` on \d{4}-\d\d-\d\d \d\d:\d\d UTC, which ended SIGNOFF FAIL\. This note was written at commit [0-9a-f]{7,}, (from a clean tree|with uncommitted changes in the tree)\.}
    regexp $pattern [read_text $good_output]
} -result 1

test report-left-out "checks that the run left out are named" -body {
    set output [file join $work left_out central.md]
    write_report [run_folder left_out good left_out] $output
    regexp {That run left out lock, drc\.} [read_text $output]
} -result 1

# RUNS THAT STOP
test report-missing-figure "a value missing from values.csv stops the writer and names it" -body {
    set values [run_folder missing missing]
    list {*}[write_report $values [file join $work missing central.md]] \
        [file exists [file join $work missing central.md]] [file exists [file join $work missing central.md.tmp]]
} -result [list 1 "central_report: [shown $work]/missing/central/spec/values.csv has no value of row imvt_s__inv_1_edge_band_ss at ss" 0 0]

test report-garbled "a garbled line of values.csv stops the writer and names it" -body {
    write_report [run_folder garbled garbled] [file join $work garbled central.md]
} -result [list 1 "central_report: [shown $work]/garbled/central/spec/values.csv line 4: 'imvt_m__inv_1_edge_band_tt,tt 2.37056 %' is not row,where,value,unit,netlist with a corner and a number"]

test report-no-values "a missing values.csv stops the writer" -body {
    write_report [file join $work nokit central spec values.csv] [file join $work nokit central.md]
} -result [list 1 "central_report: no file [shown $work]/nokit/central/spec/values.csv"]

test report-log-missing-figure "a figure missing from a bench log stops the writer and names it" -body {
    write_report [run_folder log_missing good report imvt_m__inv_1_leak_pw] [file join $work log_missing central.md]
} -result [list 1 "central_report: [shown $work]/log_missing/central/spec/flavours/tt/run.log has no figure imvt_m__inv_1_leak_pw"]

test report-stale-log "a log whose band is not the row's value stops the writer" -body {
    write_report [run_folder stale stale] [file join $work stale central.md]
} -result [list 1 "central_report: [shown $work]/stale/central/spec/edges/tt/run.log: imvt_f__inv_1_band_pct is 6.87424 but [shown $work]/stale/central/spec/values.csv gives 7.87424 for imvt_f__inv_1_edge_band_tt at tt"]

test report-keeps-old "a run that stops leaves the earlier report as it was" -body {
    set output [file join $work kept central.md]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle "earlier report"
    close $handle
    write_report [run_folder kept missing] $output
    list [read_text $output] [file exists $output.tmp]
} -result {{earlier report} 0}

cleanupTests
