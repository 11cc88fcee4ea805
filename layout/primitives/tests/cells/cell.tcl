# Primitive test cell helpers

set cellDir [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname [file dirname [file dirname $cellDir]]]]
source [file join $repo layout primitives primitives.tcl]

namespace eval primcell {}

proc primcell::progress {name text} {
    puts "$name: $text"
    flush stdout
}

proc primcell::paintBox {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc primcell::magicLayer {layer} {
    return [dict get {li locali met1 metal1 met2 metal2 met3 metal3 met4 metal4} $layer]
}

# Label a port on a terminal rectangle
proc primcell::pin {name rect} {
    lassign $rect layer x1 y1 x2 y2
    set layer [magicLayer $layer]
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make
}

# Label the first rectangle of each terminal as the port named beside it
proc primcell::pins {result terminalPorts} {
    foreach {terminal name} $terminalPorts {
        pin $name [first $result $terminal]
    }
}

proc primcell::first {result terminal} {
    return [lindex [dict get $result terminals $terminal] 0]
}

# Drop a via1 with its met1 and met2 pads
proc primcell::via1 {x y} {
    paintBox metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paintBox metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    paintBox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Build a cell in the current folder and write its GDS
proc primcell::build {name body} {
    if {[catch {
        cellname create $name
        load $name
        select top cell
        edit
        uplevel #0 $body
        select top cell
        gds write $name.gds
        lassign [box values] x1 y1 x2 y2
        progress $name "wrote $name.gds, [format %.2f [expr {($x2 - $x1) / 200.0}]] x [format %.2f [expr {($y2 - $y1) / 200.0}]] um"
    } message options]} {
        puts stderr "$name: $message"
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    exit 0
}
