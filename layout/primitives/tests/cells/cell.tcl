# Primitive test cells

source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] \
    kit kit.tcl]

namespace eval primcell {
    namespace eval draw {}
}

# Draw a primitive test cell from the proc that its script defines
# The sizes of a test cell are fixed in its script, so the sizing is
# empty. The parts are what the cell's proc returns.
proc primcell::build {name sizing {children {}}} {
    if {[info commands ::primcell::draw::$name] eq ""} {
        error "no test cell script has defined $name"
    }
    kit::begin $name {}
    set parts [draw::$name]
    return [kit::result parts $parts]
}
