package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test ledger-known {a test listed twice} -body {expr {1 + 1}} -result 4

cleanupTests
