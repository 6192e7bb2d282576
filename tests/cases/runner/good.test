# ----------------------------------------------------------------------------
# good.test    Runner case: two passing tests
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test good-1.1 {sum} -body {
    expr {2 + 3}
} -result 5

test good-1.2 {string} -body {
    string toupper gums
} -result GUMS

cleanupTests
