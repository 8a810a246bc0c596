# ------------------------------------------------------------------------------
# broken.test  Runner case: a test file that does not parse
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

test broken-1 "never reached" -body {
    expr {1 + 1
} -result 2

cleanupTests
