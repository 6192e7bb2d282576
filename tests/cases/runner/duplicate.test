# ----------------------------------------------------------------------------
# duplicate.test    Runner case: one test name used twice
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test duplicate-1.1 {sum} -body {
    expr {2 + 3}
} -result 5

test duplicate-1.1 {same name again} -body {
    expr {2 * 3}
} -result 6

cleanupTests
