# ------------------------------------------------------------------------------
# liberty.test  Liberty reader, arc choice and table look-up
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench path liberty.tcl]
set cases [file join $root tests cases liberty]
set small [liberty::read [file join $cases small.lib]]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

proc read_error {name} {
    catch {liberty::read [file join $::cases $name]} message
    return $message
}

# ------------------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------------------
test lookup-corner "a grid point returns its own value" -body {
    set arc [liberty::arc $small small_inv Y A]
    near [liberty::lookup [liberty::table $arc cell_rise] 0.3 0.01] 0.30
} -result 1

test lookup-middle "the middle of the table is the mean of its corners" -body {
    set arc [liberty::arc $small small_inv Y A]
    near [liberty::lookup [liberty::table $arc cell_rise] 0.2 0.02] 0.25
} -result 1

test lookup-axes "slew is index_1 and load is index_2, not swapped" -body {
    set table [liberty::table [liberty::arc $small small_inv Y A] cell_rise]
    list [near [liberty::lookup $table 0.3 0.02] 0.35] [near [liberty::lookup $table 0.2 0.03] 0.30]
} -result {1 1}

test lookup-extrapolate "beyond the last load the end pair extrapolates" -body {
    set table [liberty::table [liberty::arc $small small_inv Y A] cell_rise]
    near [liberty::lookup $table 0.1 0.05] 0.30
} -result 1

test rise-fall "rise and fall tables are kept apart" -body {
    set arc [liberty::arc $small small_inv Y A]
    list [near [liberty::lookup [liberty::table $arc cell_rise] 0.1 0.01] 0.10] \
         [near [liberty::lookup [liberty::table $arc cell_fall] 0.1 0.01] 0.05]
} -result {1 1}

test capacitance "pin capacitance is read" -body {
    liberty::capacitance $small small_inv A
} -result 0.002

test edge-capacitance-range "a max-delay load is the upper end of the edge's range, rise and fall apart" -body {
    list [liberty::edge_capacitance $small small_load A rise] \
         [liberty::edge_capacitance $small small_load A fall]
} -result {0.004 0.006}

test edge-capacitance-plain "a pin without ranges or edge values gives its capacitance for both edges" -body {
    list [liberty::edge_capacitance $small small_load B rise] \
         [liberty::edge_capacitance $small small_load B fall]
} -result {0.003 0.003}

test edge-capacitance-edge "a pin with edge values and no range gives the edge's value" -body {
    list [liberty::edge_capacitance $small small_load C rise] \
         [liberty::edge_capacitance $small small_load C fall]
} -result {0.0025 0.0035}

test edge-capacitance-short "a range of one value fails" -body {
    catch {liberty::edge_capacitance $small small_load D rise} message
    set message
} -result "liberty: rise_capacitance_range of small_load/D has 1 values, not 2"

test edge-capacitance-garbled "a range that is not a number fails" -body {
    catch {liberty::edge_capacitance $small small_load E fall} message
    set message
} -result "liberty: fall_capacitance_range of small_load/E is not a number: '0.0x4'"

test edge-capacitance-no-edge "an edge that is neither rise nor fall fails" -body {
    catch {liberty::edge_capacitance $small small_load A high} message
    set message
} -result "liberty: edge 'high' is not rise or fall"

# ------------------------------------------------------------------------------
# Arc choice
# ------------------------------------------------------------------------------
test arc-when-low "the arc whose condition holds is taken, B low" -body {
    set arc [liberty::arc $small small_xor X A {B 0}]
    list [liberty::attribute $arc timing_sense] [near [liberty::lookup [liberty::table $arc cell_rise] 0.1 0.01] 1]
} -result {positive_unate 1}

test arc-when-high "the arc whose condition holds is taken, B high" -body {
    set arc [liberty::arc $small small_xor X A {B 1}]
    liberty::attribute $arc timing_sense
} -result negative_unate

test arc-unknown-level "with no level given the plain arc is taken" -body {
    liberty::attribute [liberty::arc $small small_xor X A] timing_sense
} -result non_unate

test arc-missing "an arc that does not exist fails" -body {
    catch {liberty::arc $small small_inv Y B} message
    set message
} -result "liberty: small_inv has 0 plain arcs from B to Y"

test cell-missing "a cell that does not exist fails" -body {
    catch {liberty::cell $small nokit_inv} message
    set message
} -result "liberty: no cell nokit_inv in library small"

test table-missing "a table that does not exist fails" -body {
    catch {liberty::table [liberty::arc $small small_xor X A {B 0}] cell_fall} message
    set message
} -result "liberty: arc from A has no cell_fall table"

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test file-missing "a missing file fails" -body {
    read_error nokit.lib
} -match glob -result "liberty: cannot read *nokit.lib"

test short-row "a row shorter than index_2 fails" -body {
    set library [liberty::read [file join $cases short_row.lib]]
    catch {liberty::table [liberty::arc $library small_inv Y A] cell_fall} message
    set message
} -result "liberty: cell_fall row has 1 values for 2 loads"

test missing-semicolon "an attribute without its semicolon fails" -body {
    read_error missing_semicolon.lib
} -match glob -result "liberty: *expected ';'*"

test unclosed "a group that is not closed fails" -body {
    read_error unclosed.lib
} -match glob -result "liberty: *is not closed"

test garbled-value "a value that is not a number fails" -body {
    set library [liberty::read [file join $cases garbled_value.lib]]
    catch {liberty::table [liberty::arc $library small_inv Y A] cell_rise} message
    set message
} -result "liberty: cell_rise values is not a number: '0.2x'"

cleanupTests
