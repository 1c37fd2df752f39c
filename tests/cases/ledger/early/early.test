package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test ledger-pass {a test that passes} -body {expr {1 + 1}} -result 2

test ledger-known {a listed test that fails before the file exits} -body {expr {1 + 1}} -result 4

exit 0
