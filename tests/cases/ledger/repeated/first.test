package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test ledger-twin {a test whose name the other file uses too} -body {expr {1 + 1}} -result 2

test ledger-known-twin {a listed test whose name the other file uses too} -body {expr {1 + 1}} -result 4

cleanupTests
