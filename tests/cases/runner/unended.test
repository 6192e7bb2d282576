# ----------------------------------------------------------------------------
# unended.test    Runner case: a start line with no result line
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test unended-1.1 {passes} -body {
    expr {1 + 1}
} -result 2

# The summary still agrees with the result lines, so only the start line
# without an end tells this suite apart from a good one.
puts "---- unended-1.2 start"

cleanupTests
