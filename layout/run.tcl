# ------------------------------------------------------------------------------
# run.tcl  Batch wrapper that fails Magic on a script error
# ------------------------------------------------------------------------------
set script [lindex $argv end]
if {[catch {source $script} message]} {
    puts stderr "error in $script: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
