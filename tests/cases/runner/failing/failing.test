# ------------------------------------------------------------------------------
# failing.test  Runner case: one passing and one failing test
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

test failing-pass "passes" -body { expr {1 + 1} } -result 2
test failing-fail "fails" -body { expr {1 + 1} } -result 3

cleanupTests
