# ----------------------------------------------------------------------------
# status.test    Runner case: exit status 2 after passing tests
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test status-1.1 {passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
exit 2
