# Cell build test cases

# Keep Magic's own arguments away from tcltest
set ::argv {}
package require tcltest
namespace import ::tcltest::*

set here [file normalize [file dirname [info script]]]
set scratch [file normalize [file join [pwd] build cells-tests]]

# Start from an empty scratch folder
file delete -force $scratch
file mkdir [file join $scratch tcltest]
cd $scratch
configure -verbose {start pass error skip} -tmpdir [file join $scratch tcltest]

source [file join [file dirname $here] vd_diba.tcl]

# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

proc progress {text} {
    puts "     $text"
    flush stdout
}

# Catch an error and return its message
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc sizing {path} {
    set path [file join $::kit::repo $path]
    if {![file exists $path]} {
        error "no sizing file $path, so run the sizing first"
    }
    return [kit::readSizing $path]
}

# Give the resistor body length of every Rset segment of a cell, in um
# The body is the xpolyres of each segment's kit cell, read in that cell
# because Magic selects no paint inside a subcell from the parent.
proc bodyLengths {cell instances} {
    set units [kit::rule units]
    set lengths {}
    foreach instance $instances {
        load $cell
        select top cell
        edit
        set definition [instance list celldef $instance]
        if {$definition eq ""} {
            error "$cell has no instance $instance"
        }
        load $definition
        select top cell
        select area xpolyres
        if {[lindex [what -list] 0] eq ""} {
            error "$definition of $instance holds no xpolyres"
        }
        lassign [select bbox] x1 y1 x2 y2
        select clear
        lappend lengths [expr {($y2 - $y1) / $units}]
    }
    return $lengths
}

# List the ports that are missing, out of the bbox or not on metal
proc portFaults {result names} {
    set faults {}
    lassign [dict get $result bbox] bx1 by1 bx2 by2
    set ports [dict get $result ports]
    if {[dict keys $ports] ne $names} {
        lappend faults "ports [dict keys $ports], sizing $names"
    }
    dict for {name rect} $ports {
        lassign $rect layer x1 y1 x2 y2
        if {$layer ni {met1 met2 met3 met4}} {
            lappend faults "$name on $layer"
        }
        if {!($x1 < $x2 && $y1 < $y2 && $x1 >= $bx1 && $x2 <= $bx2 && $y1 >= $by1 && $y2 <= $by2)} {
            lappend faults "$name at $x1 $y1 $x2 $y2 is not a box inside the bbox $bx1 $by1 $bx2 $by2"
        }
    }
    return $faults
}

# Tell whether every drawn body is the sized length less the generator's ends
# The kit's generator draws the xpolyres 0.08 um short at each end (its
# l_delta of res_xhigh_po_0p35), so a body of l is drawn l - 0.16 um long.
proc bodiesMatch {lengths count l} {
    if {[llength $lengths] != $count} {
        return 0
    }
    foreach length $lengths {
        if {abs($length - ($l - 0.16)) > 0.003} {
            return 0
        }
    }
    return 1
}

# ---------------------------------------------------------------
# Helper checks
# ---------------------------------------------------------------

test helper-ports {the port check names a missing port, a port off metal and one outside the bbox} -body {
    set result [dict create bbox {0 0 10 10} ports [dict create \
        a {met1 1 1 2 2} b {poly 1 1 2 2} c {met2 9 9 10.005 10} d {met3 2 2 2 3}]]
    portFaults $result {a b c d e}
} -result {{ports a b c d, sizing a b c d e} {b on poly} {c at 9 9 10.005 10 is not a box inside the bbox 0 0 10 10}\
 {d at 2 2 2 3 is not a box inside the bbox 0 0 10 10}}

test helper-bodies {the body check takes the generator's ends off in both directions} -body {
    list [bodiesMatch {16.8 16.8} 2 16.96] [bodiesMatch {16.8 16.8} 3 16.96] [bodiesMatch {16.8 16.804} 2 16.96] \
        [bodiesMatch {16.8 16.796} 2 16.96] [bodiesMatch {16.96 16.96} 2 16.96]
} -result {1 0 0 0 0}

# ---------------------------------------------------------------
# Sizings
# ---------------------------------------------------------------

set design [sizing build/vd_diba/vd_diba.json]
set children [dict create mi_ota_diff [sizing build/vd_diba/mi_ota_diff.json] mi_ota_gm [sizing build/vd_diba/mi_ota_gm.json]]
set rset [dict get $design resistors rset]
set long [dict replace $design resistors [dict replace [dict get $design resistors] rset \
    [dict replace $rset l [format %.2f [expr {3 * [dict get $rset l]}]]]]]
progress "Rset of vd_diba [dict get $rset segments] x [dict get $rset l] um, of vd_diba_long [dict get $rset segments] x [dict get $long resistors rset l] um"

# ---------------------------------------------------------------
# Shape registry
# ---------------------------------------------------------------

test registry-space {a wire of another net keeps exactly the met3 spacing} -setup {
    kit::begin spacing {met3}
    kit::wire a met3 0 0 1 1
} -body {
    list [failure {kit::wire b met3 1.3 0 2 1}] [failure {kit::wire c met3 1.295 0 2 1}] \
        [failure {kit::wire d met3 -1 0 -0.3 1}] [failure {kit::wire e met3 -1 0 -0.295 1}] \
        [failure {kit::wire a met3 0 0 0.8 1}]
} -result {{no error} {c on met3 at 1.295 0.000 2.000 1.000 comes within 0.3 um of a} {no error}\
 {e on met3 at -1.000 0.000 -0.295 1.000 comes within 0.3 um of a} {no error}}

test registry-keepout {a wire may not enter a keepout of its layer} -setup {
    kit::begin closed {met3}
    lappend kit::keepouts(closed) {met3 0 0 1 1} {met4 2 0 3 1}
} -body {
    list [failure {kit::wire a met3 1 0 2 1}] [failure {kit::wire a met3 0.99 0 2 1}] \
        [failure {kit::wire a met3 2 0 3 1}]
} -result {{no error} {a on met3 at 0.990 0.000 2.000 1.000 enters a closed area} {no error}}

test registry-kinds {a via records its pads under its own kind} -setup {
    kit::begin kinds {}
} -body {
    kit::via1 n 1 1
    kit::hwire n 1 0 2
    lmap shape $kit::shapes(kinds) {lrange $shape 0 2}
} -result {{via1 n met1} {via1 n met2} {wire n met2}}

# ---------------------------------------------------------------
# vd_diba built twice
# ---------------------------------------------------------------

test diba-first {vd_diba gives every port of its sizing on metal inside its bbox} -body {
    set first [kit::make vd_diba diba::build $design $children]
    portFaults $first [dict get $design ports]
} -result {}

test diba-first-rset {the Rset bodies of vd_diba are drawn at the sized length} -body {
    set lengths [bodyLengths vd_diba [dict get $first parts rset instances]]
    progress "vd_diba: Rset bodies [join $lengths] um"
    bodiesMatch $lengths [dict get $rset segments] [dict get $rset l]
} -result 1

test diba-second {a second vd_diba with Rset three times as long gives every port} -body {
    set shapesBefore $kit::shapes(vd_diba)
    set second [kit::make vd_diba_long diba::build $long $children]
    progress "vd_diba: bbox [dict get $first bbox], vd_diba_long: bbox [dict get $second bbox]"
    portFaults $second [dict get $long ports]
} -result {}

test diba-second-rset {the Rset bodies of the second vd_diba are three times as long} -body {
    set lengths [bodyLengths vd_diba_long [dict get $second parts rset instances]]
    progress "vd_diba_long: Rset bodies [join $lengths] um"
    list [bodiesMatch $lengths [dict get $rset segments] [dict get $long resistors rset l]] \
        [bodiesMatch $lengths [dict get $rset segments] [dict get $rset l]]
} -result {1 0}

test diba-second-inside {the longer Rset lies inside the bbox of the second vd_diba} -body {
    lassign [dict get $second bbox] bx1 by1 bx2 by2
    set outside {}
    foreach pair [dict get $second parts rset contacts] {
        foreach rect $pair {
            lassign $rect layer x1 y1 x2 y2
            if {$x1 < $bx1 || $x2 > $bx2 || $y1 < $by1 || $y2 > $by2} {
                lappend outside $rect
            }
        }
    }
    set outside
} -result {}

test diba-first-kept {the second build leaves the shapes and the cell of the first alone} -body {
    kit::enter vd_diba
    list [expr {$kit::shapes(vd_diba) eq $shapesBefore}] [expr {[kit::cellBox] eq [dict get $first bbox]}]
} -result {1 1}

test diba-children-shared {both vd_diba place the same two OTA cells} -body {
    lmap cell {vd_diba vd_diba_long} {
        lsort [lsearch -all -inline [cellname list children $cell] mi_ota*]
    }
} -result {{mi_ota_diff mi_ota_gm} {mi_ota_diff mi_ota_gm}}

test diba-other-child {a child cell is not built again from another sizing} -body {
    set other [dict replace [dict get $children mi_ota_diff] vcm 0.5]
    failure {kit::make vd_diba_other diba::build $design [dict replace $children mi_ota_diff $other]}
} -result {cell mi_ota_diff is built already from another sizing}

test diba-same-name {a cell name is not drawn twice} -body {
    failure {diba::build vd_diba_long $long $children}
} -result {cell vd_diba_long is drawn already in this session}

test diba-missing-child {a vd_diba without the sizing of an OTA fails} -body {
    failure {kit::make vd_diba_orphan diba::build $design [dict remove $children mi_ota_gm]}
} -result {vd_diba_orphan places mi_ota_gm, but no sizing of mi_ota_gm is given}

test diba-same-otas {a vd_diba whose two OTAs are one cell fails} -body {
    set same $design
    dict set same instances xota2 cell mi_ota_gm
    failure {kit::make vd_diba_same diba::build $same $children}
} -result {the floorplan needs two OTA cells, but xota1 and xota2 are both mi_ota_gm}

test diba-garbled {a sizing whose Rset leaves the out net of OTA1 fails} -body {
    set garbled [dict replace $design resistors [dict replace [dict get $design resistors] rset \
        [dict replace $rset a vp]]]
    failure {kit::make vd_diba_garbled diba::build $garbled $children}
} -result {resistors rset has a on vp, but the floorplan routes it to x}

test diba-no-instance {the body check fails on a segment that the cell does not hold} -body {
    failure {bodyLengths vd_diba rset_99}
} -result {vd_diba has no instance rset_99}

# ---------------------------------------------------------------
# Placement in a parent
# ---------------------------------------------------------------

test parent-ports {a parent finds the ports of a flipped and moved vd_diba} -setup {
    kit::begin parent {met1 met2 met3 met4}
} -body {
    kit::place upper vd_diba_long 10 20 1 [dict create vdd vdd vss gnd]
    set faults {}
    dict for {name rect} [dict get $second ports] {
        lassign $rect layer x1 y1 x2 y2
        set expected [list $layer [expr {$x1 + 10}] [expr {20 - $y2}] [expr {$x2 + 10}] [expr {20 - $y1}]]
        set mapped [kit::portOf upper $name]
        foreach a [lrange $mapped 1 end] b [lrange $expected 1 end] {
            if {abs($a - $b) > 1e-9} {
                lappend faults "$name at $mapped, expected $expected"
                break
            }
        }
    }
    set faults
} -result {}

test parent-bbox {Magic places the instance where the parent maps its bbox} -body {
    set units [kit::rule units]
    select cell upper
    set placed [lmap value [select bbox] {expr {$value / $units}}]
    select clear
    lassign [dict get $second bbox] x1 y1 x2 y2
    set expected [list [expr {$x1 + 10}] [expr {20 - $y2}] [expr {$x2 + 10}] [expr {20 - $y1}]]
    set worst 0.0
    foreach a $placed b $expected {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 0.003}
} -result 1

test parent-adopt {the parent adopts the shapes of the instance under its own nets} -body {
    kit::adopt upper
    set nets {}
    foreach shape $kit::shapes(parent) {
        dict incr nets [lindex $shape 1]
    }
    list [expr {[llength $kit::shapes(parent)] == [llength [dict get $second shapes]]}] \
        [dict exists $nets gnd] [dict exists $nets vss] [dict exists $nets upper/ota1/tail] \
        [expr {[llength $kit::keepouts(parent)] == [llength [dict get $second keepouts]]}]
} -result {1 1 0 1 1}

# ---------------------------------------------------------------
# Summary
# ---------------------------------------------------------------

set ::testCounts [dict create \
    total $::tcltest::numTests(Total) \
    passed $::tcltest::numTests(Passed) \
    failed $::tcltest::numTests(Failed) \
    skipped $::tcltest::numTests(Skipped)]
cleanupTests
puts "[dict get $::testCounts passed] passed, [dict get $::testCounts failed] failed, [dict get $::testCounts skipped] skipped of [dict get $::testCounts total]"
set ::testCounts
