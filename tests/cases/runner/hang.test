# ----------------------------------------------------------------------------
# hang.test    Runner case: a test that never returns
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test hang-1.1 {waits far past any time-out} -body {
    after 600000
} -result {}

cleanupTests
