# ----------------------------------------------------------------------------
# setup.test    Runner case: a failing setup script
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test setup-1.1 {setup fails before the body starts} -setup {
    error "no fixture"
} -body {
    expr {1 + 1}
} -result 2

cleanupTests
