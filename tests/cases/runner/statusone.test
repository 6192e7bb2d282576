# ----------------------------------------------------------------------------
# statusone.test    Runner case: exit status 1 with no failed test
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test statusone-1.1 {passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
exit 1
