# ------------------------------------------------------------------------------
# skipped.test  Runner case: a skipped test
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

test skipped-pass "passes" -body { expr {1 + 1} } -result 2
test skipped-skip "skipped" -constraints knownBug -body { expr {1} } -result 1

cleanupTests
