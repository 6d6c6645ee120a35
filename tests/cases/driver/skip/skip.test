# Driver case: a test skipped for a constraint that is never set
package require tcltest
tcltest::configure {*}$argv

tcltest::test skip-pass {a case that passes} -body {expr {1 + 1}} -result 2
tcltest::test skip-never {a case behind a constraint} -constraints neverSet -body {expr {1}} -result 1

tcltest::cleanupTests
