# ----------------------------------------------------------------------------
# exits.test    Runner case: exit inside a test body
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test exits-1.1 {passes} -body {
    expr {1 + 1}
} -result 2

test exits-1.2 {leaves the interpreter} -body {
    exit 0
} -result {}

cleanupTests
