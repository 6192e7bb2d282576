# ----------------------------------------------------------------------------
# notests.test    Runner case: a suite without tests
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

cleanupTests
