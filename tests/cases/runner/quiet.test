# ----------------------------------------------------------------------------
# quiet.test    Runner case: suite that silences tcltest
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {}

test quiet-1.1 {passes unseen} -body {
    expr {1 + 1}
} -result 2

cleanupTests
