package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test ledger-second-sum {a test that passes} -body {expr {1 + 2}} -result 3

cleanupTests
