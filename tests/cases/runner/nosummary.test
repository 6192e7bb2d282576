# ----------------------------------------------------------------------------
# nosummary.test    Runner case: cleanupTests never called
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test nosummary-1.1 {passes} -body {
    expr {1 + 1}
} -result 2
