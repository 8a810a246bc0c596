# ------------------------------------------------------------------------------
# run.tcl  Batch wrapper that fails Magic on a script error
# ------------------------------------------------------------------------------
set script [lindex $argv end]

# Test files read argv through tcltest, which would take Magic's own options
set argv {}
set argc 0
if {[catch {source $script} message]} {
    puts stderr "error in $script: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
