# Driver case: one passing and one failing test
package require tcltest
tcltest::configure {*}$argv

tcltest::test sample-pass {a case that passes} -body {expr {1 + 1}} -result 2
tcltest::test sample-fail {a case that fails} -body {expr {1 + 1}} -result 3

tcltest::cleanupTests
