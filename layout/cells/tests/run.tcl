# Cell build test run
#
# Run from the repository root after the sizing:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/cells/tests/run.tcl < /dev/null
#
# Scratch files go to build/cells-tests under the current folder.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] kit testrun.tcl]
testrun::run "cell tests" [file join $here cells.test]
