# Tcltest run in Magic

namespace eval testrun {}

# Source a tcltest file at global level and exit with its verdict
# Magic would otherwise go on reading commands from standard input, so
# the run exits 2 on an error outside the tests. A failed or skipped
# test, or a file that runs no test, exits 1.
proc testrun::run {suite path} {
    if {[catch {uplevel #0 [list source $path]} counts options]} {
        puts stderr "$suite stopped: $counts"
        puts stderr [dict get $options -errorinfo]
        exit 2
    }
    if {[catch {dict get $counts total}] || [dict get $counts total] == 0} {
        puts stderr "$suite: no test ran"
        exit 1
    }
    if {[dict get $counts failed] > 0} {
        exit 1
    }
    if {[dict get $counts skipped] > 0} {
        puts stderr "$suite: [dict get $counts skipped] skipped, and a skipped check counts as failed"
        exit 1
    }
    exit 0
}
