# Layout primitive test run
#
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/primitives/tests/run.tcl < /dev/null
#
# Scratch files go to build/primitives-tests under the current folder.

# Exit non-zero on an error outside the tests, because Magic would
# otherwise go on reading commands from standard input
if {[catch {source [file join [file dirname [info script]] primitives.test]} counts options]} {
    puts stderr "primitive tests stopped: $counts"
    puts stderr [dict get $options -errorinfo]
    exit 2
}

# Fail a run with a failed or skipped test, or with no test at all
if {[catch {dict get $counts total}] || [dict get $counts total] == 0} {
    puts stderr "primitive tests: no test ran"
    exit 1
}
if {[dict get $counts failed] > 0} {
    exit 1
}
if {[dict get $counts skipped] > 0} {
    puts stderr "primitive tests: [dict get $counts skipped] skipped, and a skipped check counts as failed"
    exit 1
}
exit 0
