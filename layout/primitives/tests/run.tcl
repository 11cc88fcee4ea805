# Layout primitive tests
#
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/primitives/tests/run.tcl
#
# Scratch files go to build/primitives-tests under the current folder.

# Exit non-zero on a failed test or on an error outside the tests, because
# Magic would otherwise go on reading commands from standard input
if {[catch {source [file join [file dirname [info script]] primitives.test]} failed options]} {
    puts stderr "primitive tests stopped: $failed"
    puts stderr [dict get $options -errorinfo]
    exit 2
}
exit [expr {$failed > 0}]
