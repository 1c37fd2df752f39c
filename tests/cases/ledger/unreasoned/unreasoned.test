package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test ledger-pass {a test that passes} -body {expr {1 + 1}} -result 2

test ledger-known {a test listed without a reason} -body {expr {1 + 1}} -result 4

cleanupTests
