package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test ledger-first-sum {a test that passes} -body {expr {1 + 1}} -result 2

test ledger-first-product {a test that passes} -body {expr {2 * 3}} -result 6

cleanupTests
