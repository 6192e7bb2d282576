# ----------------------------------------------------------------------------
# crash.test    Runner case: Tcl error between tests
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test crash-1.1 {passes before the crash} -body {
    expr {1 + 1}
} -result 2

no_such_command

test crash-1.2 {never reached} -body {
    expr {1 + 1}
} -result 2

cleanupTests
