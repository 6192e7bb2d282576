# ----------------------------------------------------------------------------
# skip.test    Runner case: a test skipped on a constraint
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

testConstraint nokit 0

test skip-1.1 {passes} -body {
    expr {1 + 1}
} -result 2

test skip-1.2 {needs nokit} -constraints nokit -body {
    expr {1 + 1}
} -result 2

cleanupTests
