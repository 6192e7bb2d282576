# ----------------------------------------------------------------------------
# known.test    Runner case: one pass, one failure
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test known-1.1 {passes} -body {
    expr {1 + 1}
} -result 2

test known-1.2 {fails on purpose} -body {
    expr {1 + 1}
} -result 3

cleanupTests
