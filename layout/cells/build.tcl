# Cell runner

set cellDir [file dirname [file normalize [info script]]]
foreach script {vd_diba.tcl bias.tcl} {
    source [file join $cellDir $script]
}
source [file join $kit::repo layout primitives tests cells cell.tcl]

namespace eval runner {
    # Proc that draws each cell, first match wins
    variable builders {
        mi_ota      ota::build
        mi_ota_gm   ota::build
        mi_ota_diff ota::build
        vd_diba     diba::build
        bias        bias::build
        prim_*      primcell::build
    }
}

# Give the words of the command line after this script
# Magic keeps its whole command line in argv, so the script finds itself there.
proc runner::arguments {} {
    set script [file normalize [info script]]
    set index [lsearch -exact [lmap word $::argv {file normalize $word}] $script]
    if {$index < 0} {
        error "the runner cannot find itself in the command line $::argv"
    }
    return [lrange $::argv [expr {$index + 1}] end]
}

proc runner::builder {cell} {
    variable builders
    foreach {pattern command} $builders {
        if {[string match $pattern $cell]} {
            return $command
        }
    }
    error "no proc draws a cell named $cell"
}

# Read a sizing file, or source the script of a primitive test cell
# A sizing is named after its cell. A test cell script defines the
# cell's proc and holds its sizes, so its sizing is empty.
proc runner::sizing {cell path} {
    if {![file exists $path]} {
        error "no sizing file $path"
    }
    puts "$cell: read $path"
    flush stdout
    switch -- [file extension $path] {
        .json {
            return [kit::readSizing $path]
        }
        .tcl {
            uplevel #0 [list source $path]
            return {}
        }
    }
    error "$path is neither a sizing file (.json) nor a test cell script (.tcl)"
}

set cell ""
if {[catch {
    set words [runner::arguments]
    if {[llength $words] < 3} {
        error "usage: build.tcl CELL GDS SIZING ?SIZING ...?, with the cell's own sizing first"
    }
    set words [lassign $words cell gds path]
    set sizing [runner::sizing $cell $path]
    set children [dict create]
    foreach path $words {
        set name [file rootname [file tail $path]]
        dict set children $name [runner::sizing $cell $path]
    }
    kit::make $cell [runner::builder $cell] $sizing $children
    kit::finish $cell $gds
} message options]} {
    puts stderr "$cell: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
