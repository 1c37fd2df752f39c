package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test ledger-pass {a test that passes} -body {expr {1 + 1}} -result 2

test ledger-skipped {a test whose constraint is not met} -constraints ledgerUnmet -body {expr {1 + 1}} -result 2

test ledger-skipped-known {a listed test whose constraint is not met} -constraints ledgerUnmet -body {expr {1 + 1}} -result 4

cleanupTests
