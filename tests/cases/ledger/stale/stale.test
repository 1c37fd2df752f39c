package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test ledger-pass {a test that passes} -body {expr {1 + 1}} -result 2

test ledger-fixed {a listed test that now passes} -body {expr {1 + 1}} -result 2

cleanupTests
