# Driver case: the file dies between two tests
package require tcltest
tcltest::configure {*}$argv

tcltest::test crash-first {a case that passes} -body {expr {1 + 1}} -result 2
error "this file stops here"
tcltest::test crash-second {a case that never runs} -body {expr {1 + 1}} -result 2

tcltest::cleanupTests
