# Layout primitive test run
#
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/primitives/tests/run.tcl < /dev/null
#
# Scratch files go to build/primitives-tests under the current folder.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] kit testrun.tcl]
testrun::run "primitive tests" [file join $here primitives.test]
