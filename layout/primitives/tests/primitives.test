# Layout primitive test cases

# Keep Magic's own arguments away from tcltest
set ::argv {}
package require tcltest
namespace import ::tcltest::*

set here [file normalize [file dirname [info script]]]
set library [file join [file dirname $here] primitives.tcl]
set python [file join [file dirname [file dirname [file dirname $here]]] build venv bin python]
set scratch [file normalize [file join [pwd] build primitives-tests]]

# Start from an empty scratch folder
file delete -force $scratch
file mkdir [file join $scratch tcltest]
cd $scratch
configure -verbose {start pass error skip} -tmpdir [file join $scratch tcltest]

source $library

# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

proc progress {text} {
    puts "     $text"
    flush stdout
}

proc newCell {name} {
    load $name
    select top cell
    edit
}

# Draw a ring of the right tap type around a MOS primitive
proc ringAround {type result} {
    set tap [expr {$type eq "nfet" ? "ptap" : "ntap"}]
    return [ladder::guard_ring -type $tap -box [dict get $result bbox]]
}

# Extract a cell and return its device positions in um
# An extraction that writes no .ext file or lists no device is an error,
# and so is a device line that does not parse.
proc extractPositions {cell} {
    load $cell
    select top cell
    file delete $cell.ext
    extract all
    if {![file exists $cell.ext]} {
        error "extraction of $cell wrote no $cell.ext"
    }
    set file [open $cell.ext]
    set text [read $file]
    close $file
    if {![regexp -line {^scale\s+\S+\s+\S+\s+(\S+)} $text -> scale]} {
        error "$cell.ext has no scale line"
    }
    set positions {}
    foreach line [split $text \n] {
        if {![string match device* $line]} continue
        if {![regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)} $line -> model x y]} {
            error "$cell.ext has a device line that does not parse: $line"
        }
        lappend positions [list $model [expr {$x * $scale / 1e8}] [expr {$y * $scale / 1e8}]]
    }
    if {[llength $positions] == 0} {
        error "extraction of $cell found no device"
    }
    return $positions
}

proc centroid {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [llength $points]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

proc device {result name} {
    foreach entry [dict get $result devices] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no device $name"
}

# Measure the distance between two points, rounded to 0.1 nm
proc distance {a b} {
    lassign $a x1 y1
    lassign $b x2 y2
    return [expr {round(hypot($x1 - $x2, $y1 - $y2) * 1e4) / 1e4}]
}

proc count {list} {
    set counts [dict create]
    foreach item $list {
        dict incr counts $item
    }
    return [lsort -stride 2 -index 0 $counts]
}

# Catch an error and return its message
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set cellIndex 0
proc cellName {prefix} {
    global cellIndex
    return ${prefix}_[incr cellIndex]
}

# Centroid offsets from the middle of all reported centres, dummies included
proc centreOffsets {result} {
    set xs {}
    set ys {}
    foreach entry [dict get $result devices] {
        foreach centre [dict get $entry centres] {
            lappend xs [lindex $centre 0]
            lappend ys [lindex $centre 1]
        }
    }
    set mx [expr {([::tcl::mathfunc::min {*}$xs] + [::tcl::mathfunc::max {*}$xs]) / 2.0}]
    set my [expr {([::tcl::mathfunc::min {*}$ys] + [::tcl::mathfunc::max {*}$ys]) / 2.0}]
    set offsets [dict create]
    foreach entry [dict get $result devices] {
        if {[dict get $entry name] eq "dummy"} continue
        lassign [centroid [dict get $entry centres]] cx cy
        dict set offsets [dict get $entry name] [list [expr {$cx - $mx}] [expr {$cy - $my}]]
    }
    return $offsets
}

# Largest centroid offset of a result, from its offsets key
proc largestOffset {result} {
    set largest 0.0
    dict for {name offset} [dict get $result offsets] {
        lassign $offset dx dy
        set largest [expr {max($largest, hypot($dx, $dy))}]
    }
    return $largest
}

# Read the extent of GDS files with KLayout's Python module
# The module is installed from requirements.txt into the project's own
# environment, so that interpreter is used rather than the machine's.
proc gdsExtents {files} {
    if {![file executable $::python]} {
        error "$::python is missing, so the GDS cannot be read back (make test-layout creates it)"
    }
    set script {
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"{path}: no shapes")
    print(path, box.left, box.bottom, box.right, box.top)
}
    set output [exec $::python -c $script {*}$files]
    set extents [dict create]
    foreach line [split $output \n] {
        if {[llength $line] != 5} {
            error "unexpected line from the GDS reader: $line"
        }
        dict set extents [lindex $line 0] [lrange $line 1 4]
    }
    foreach path $files {
        if {![dict exists $extents $path]} {
            error "the GDS reader gave no extent for $path"
        }
    }
    return $extents
}

# ---------------------------------------------------------------
# Parameter checks
# ---------------------------------------------------------------

set mirrorArgs {-type nfet -w 1 -l 0.5 -devices {ref 2 tail 6}}

test params-unknown {an unknown parameter is named} -setup {newCell params} -body {
    failure {ladder::mirror {*}$mirrorArgs -width 2}
} -match glob -result {ladder::mirror: unknown parameter -width (known: *}

test params-missing {a missing required parameter is named} -body {
    failure {ladder::cap_array -units {a 2 b 2}}
} -result {ladder::cap_array: missing required parameter -w}

test params-pairs {parameters must come in pairs} -body {
    failure {ladder::guard_ring -type ptap -box}
} -result {ladder::guard_ring: parameters must come as -name value pairs}

test params-repeated {a parameter given twice fails} -body {
    list [failure {ladder::mirror -type nfet -w 1 -w 2 -l 0.5 -devices {a 2}}] \
        [failure {ladder::guard_ring -type ptap -box {0 0 3 3} -type ntap}]
} -result {{ladder::mirror: parameter -w is given twice} {ladder::guard_ring: parameter -type is given twice}}

test params-negative-width {a negative width fails} -body {
    failure {ladder::mirror -type nfet -w -1 -l 0.5 -devices {a 2}}
} -result {ladder::mirror: -w must be a positive length in um (got -1)}

test params-short-length {a pfet length under the kit minimum fails} -body {
    list [failure {ladder::cc_pair -type pfet -w 1 -l 0.15 -fingers 4}] \
        [failure {ladder::pseudo_res -pairs 2 -l 0.3}]
} -result {{ladder::cc_pair: -l must be at least 0.35 um, the kit's minimum for pfet_01v8_lvt (got 0.15)} {ladder::pseudo_res: -l must be at least 0.35 um, the kit's minimum for pfet_01v8_lvt (got 0.3)}}

test params-short-nfet {an nfet length under the specification's floor fails} -body {
    failure {ladder::mirror -type nfet -w 1 -l 0.15 -devices {a 2}}
} -result {ladder::mirror: -l must be at least 0.35 um, the specification's floor for nfet (the kit's nfet_01v8_lvt allows 0.15 um) (got 0.15)}

test params-narrow-width {a width under the kit minimum fails} -body {
    failure {ladder::pseudo_res -pairs 2 -w 0.3}
} -result {ladder::pseudo_res: -w must be at least 0.42 um (got 0.3)}

test params-grid {a length off the manufacturing grid fails} -body {
    failure {ladder::mirror -type nfet -w 0.4213 -l 0.5 -devices {a 2}}
} -result {ladder::mirror: -w 0.4213 um is off the 0.005 um grid}

test params-odd-fingers {a pair with an odd finger count fails} -body {
    failure {ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers 3}
} -result {ladder::cc_pair: -fingers must be even (got 3)}

test params-odd-mirror {a multi-device mirror with an odd finger count fails} -body {
    failure {ladder::mirror -type nfet -w 1 -l 0.5 -devices {ref 3 out 4}}
} -result {ladder::mirror: -devices finger count of ref must be even, so that both row ends are sources (got 3)}

test params-odd-single {a one-device mirror with an odd finger count fails} -body {
    failure {ladder::mirror -type nfet -w 1 -l 0.5 -devices {m 3}}
} -result {ladder::mirror: -devices finger count of m must be even, so that both row ends are sources (got 3)}

test params-pair-runs {a pair whose rows would end on a drain fails} -body {
    set messages {}
    foreach {pattern fingers} {abba 2 quad 2 abba 6 quad 6} {
        lappend messages [failure {ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers $fingers -pattern $pattern}]
    }
    lsort -unique $messages
} -result {{ladder::cc_pair: -fingers must be a multiple of 4, so that every run of a row is even and both row ends are sources (got 2)} {ladder::cc_pair: -fingers must be a multiple of 4, so that every run of a row is even and both row ends are sources (got 6)}}

test params-device-type {a wrong device type fails} -body {
    failure {ladder::mirror -type pmos -w 1 -l 0.5 -devices {a 2}}
} -result {ladder::mirror: -type must be one of nfet, pfet (got pmos)}

test params-pattern {an unknown pattern fails} -body {
    failure {ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers 2 -pattern abab}
} -result {ladder::cc_pair: -pattern must be one of abba, quad (got abab)}

test params-name-counts {a device list must hold name/count pairs} -body {
    failure {ladder::mirror -type nfet -w 1 -l 0.5 -devices {ref}}
} -result {ladder::mirror: -devices must be a list of name/count pairs (got ref)}

test params-duplicate-name {a name used twice fails} -body {
    failure {ladder::cap_array -units {a 2 a 2} -w 4}
} -result {ladder::cap_array: -units names a twice}

test params-cap-small {a MiM unit under 2 um fails} -body {
    failure {ladder::cap_array -units {a 2 b 2} -w 1.5}
} -result {ladder::cap_array: -w must be at least 2 um (got 1.5)}

test params-cap-large {a MiM unit over 30 um fails} -body {
    failure {ladder::cap_array -units {a 2 b 2} -w 31}
} -result {ladder::cap_array: -w must be at most 30 um (got 31)}

test params-flag {a dummy ring flag other than 0 or 1 fails} -body {
    failure {ladder::cap_array -units {a 2 b 2} -w 4 -dummy_ring yes}
} -result {ladder::cap_array: -dummy_ring must be one of 0, 1 (got yes)}

test params-count {a negative dummy count fails} -body {
    failure {ladder::mirror {*}$mirrorArgs -dummies -1}
} -result {ladder::mirror: -dummies must be an integer of at least 0 (got -1)}

test params-rows {rows must divide the pair count} -body {
    failure {ladder::pseudo_res -pairs 3 -rows 2}
} -result {ladder::pseudo_res: -rows 2 must divide -pairs 3}

test params-cap-rows {cap array rows must be a count from 1 to the unit count} -body {
    list [failure {ladder::cap_array -units {a 2 b 3} -w 4 -rows 0}] \
        [failure {ladder::cap_array -units {a 2 b 3} -w 4 -rows 6}]
} -result {{ladder::cap_array: -rows must be an integer of at least 1 (got 0)} {ladder::cap_array: -rows 6 is more than the 5 units}}

test params-ring-type {a wrong tap type fails} -body {
    failure {ladder::guard_ring -type nwell -box {0 0 2 2}}
} -result {ladder::guard_ring: -type must be one of ptap, ntap (got nwell)}

test params-box {an inverted box fails} -body {
    failure {ladder::guard_ring -type ptap -box {2 2 0 0}}
} -result {ladder::guard_ring: -box must have x2 > x1 and y2 > y1 (got 2 2 0 0)}

test params-box-values {a box that is not four numbers fails} -body {
    failure {ladder::guard_ring -type ptap -box {0 0 1 x}}
} -result {ladder::guard_ring: -box must be a list {x1 y1 x2 y2} in um on the 0.005 um grid (got 0 0 1 x)}

test params-clearance {a ring clearance under 0.3 um fails} -body {
    set messages {}
    foreach clearance {0.2 0 -1} {
        lappend messages [failure {ladder::guard_ring -type ptap -box {0 0 3 3} -clearance $clearance}]
    }
    set messages
} -result {{ladder::guard_ring: -clearance must be at least 0.3 um (got 0.2)} {ladder::guard_ring: -clearance must be at least 0.3 um (got 0)} {ladder::guard_ring: -clearance must be at least 0.3 um (got -1)}}

test params-origin {an origin off the grid fails} -body {
    failure {ladder::mirror {*}$mirrorArgs -origin {0 0.0001}}
} -result {ladder::mirror: -origin 0 0.0001 is off the 0.005 um grid}

test params-kit {a Magic session with another technology fails} -setup {
    rename ::tech ::realTech
    proc ::tech {args} {return nokit}
} -body {
    failure {ladder::mirror {*}$mirrorArgs}
} -cleanup {
    rename ::tech {}
    rename ::realTech ::tech
} -result {ladder::mirror: Magic has technology nokit loaded, expected sky130A}

test params-one-line {every parameter message is one line} -body {
    set messages [list \
        [failure {ladder::mirror {*}$mirrorArgs -width 2}] \
        [failure {ladder::mirror -type nfet -w 1 -l 0.5 -devices {ref 3 out 4}}] \
        [failure {ladder::pseudo_res -pairs 3 -rows 2}]]
    set lines 0
    foreach message $messages {
        incr lines [llength [split $message \n]]
    }
    set lines
} -result 3

# ---------------------------------------------------------------
# Parameter limits
# ---------------------------------------------------------------

# Run a call in a new cell and return its error, or drawn
proc outcome {script} {
    newCell [cellName limit]
    set result drawn
    if {[catch {uplevel 1 $script} message]} {
        set result $message
    }
    progress "[uplevel 1 [list subst -nocommands $script]]: $result"
    return $result
}

test limits-gate-length {a gate length of 0.345 um fails and 0.35 um draws} -body {
    set results {}
    foreach type {nfet pfet} {
        foreach l {0.345 0.35} {
            lappend results [outcome {ladder::mirror -type $type -w 1 -l $l -devices {a 2}}] \
                [outcome {ladder::cc_pair -type $type -w 1 -l $l -fingers 4}]
        }
    }
    foreach l {0.345 0.35} {
        lappend results [outcome {ladder::pseudo_res -pairs 1 -l $l}]
    }
    set results
} -result [list {*}{
    {ladder::mirror: -l must be at least 0.35 um, the specification's floor for nfet (the kit's nfet_01v8_lvt allows 0.15 um) (got 0.345)}
    {ladder::cc_pair: -l must be at least 0.35 um, the specification's floor for nfet (the kit's nfet_01v8_lvt allows 0.15 um) (got 0.345)}
    drawn drawn
    {ladder::mirror: -l must be at least 0.35 um, the kit's minimum for pfet_01v8_lvt (got 0.345)}
    {ladder::cc_pair: -l must be at least 0.35 um, the kit's minimum for pfet_01v8_lvt (got 0.345)}
    drawn drawn
    {ladder::pseudo_res: -l must be at least 0.35 um, the kit's minimum for pfet_01v8_lvt (got 0.345)}
    drawn
}]

test limits-width {a width of 0.415 um fails and 0.42 um draws} -body {
    set results {}
    foreach w {0.415 0.42} {
        lappend results [outcome {ladder::mirror -type nfet -w $w -l 0.5 -devices {a 2}}] \
            [outcome {ladder::cc_pair -type pfet -w $w -l 0.5 -fingers 4}] \
            [outcome {ladder::pseudo_res -pairs 1 -w $w -l 1}]
    }
    set results
} -result [list {*}{
    {ladder::mirror: -w must be at least 0.42 um (got 0.415)}
    {ladder::cc_pair: -w must be at least 0.42 um (got 0.415)}
    {ladder::pseudo_res: -w must be at least 0.42 um (got 0.415)}
    drawn drawn drawn
}]

test limits-grid {every length 1 nm off the 0.005 um grid fails and one on it draws} -body {
    set results {}
    foreach {off on} {
        {ladder::mirror -type nfet -w 1.001 -l 0.5 -devices {a 2}}
        {ladder::mirror -type nfet -w 1.005 -l 0.5 -devices {a 2}}
        {ladder::mirror -type nfet -w 1 -l 0.501 -devices {a 2}}
        {ladder::mirror -type nfet -w 1 -l 0.505 -devices {a 2}}
        {ladder::mirror -type nfet -w 1 -l 0.5 -devices {a 2} -origin {0 0.001}}
        {ladder::mirror -type nfet -w 1 -l 0.5 -devices {a 2} -origin {0 0.005}}
        {ladder::cc_pair -type pfet -w 1.001 -l 0.5 -fingers 4}
        {ladder::cc_pair -type pfet -w 1.005 -l 0.5 -fingers 4}
        {ladder::cc_pair -type pfet -w 1 -l 0.501 -fingers 4}
        {ladder::cc_pair -type pfet -w 1 -l 0.505 -fingers 4}
        {ladder::cc_pair -type pfet -w 1 -l 0.5 -fingers 4 -origin {0.001 0}}
        {ladder::cc_pair -type pfet -w 1 -l 0.5 -fingers 4 -origin {0.005 0}}
        {ladder::cap_array -units {a 1} -w 2.001}
        {ladder::cap_array -units {a 1} -w 2.005}
        {ladder::cap_array -units {a 1} -w 2 -origin {-0.001 0}}
        {ladder::cap_array -units {a 1} -w 2 -origin {-0.005 0}}
        {ladder::pseudo_res -pairs 1 -w 0.421}
        {ladder::pseudo_res -pairs 1 -w 0.425}
        {ladder::pseudo_res -pairs 1 -l 0.351}
        {ladder::pseudo_res -pairs 1 -l 0.355}
        {ladder::pseudo_res -pairs 1 -ring_width 0.341}
        {ladder::pseudo_res -pairs 1 -ring_width 0.345}
        {ladder::pseudo_res -pairs 1 -clearance 0.401}
        {ladder::pseudo_res -pairs 1 -clearance 0.405}
        {ladder::pseudo_res -pairs 1 -origin {0 -0.001}}
        {ladder::pseudo_res -pairs 1 -origin {0 -0.005}}
        {ladder::guard_ring -type ptap -box {0 0 3 3.001}}
        {ladder::guard_ring -type ptap -box {0 0 3 3.005}}
        {ladder::guard_ring -type ptap -box {0 0 3 3} -width 0.341}
        {ladder::guard_ring -type ptap -box {0 0 3 3} -width 0.345}
        {ladder::guard_ring -type ntap -box {0 0 3 3} -clearance 0.401}
        {ladder::guard_ring -type ntap -box {0 0 3 3} -clearance 0.405}
    } {
        lappend results [outcome $off] [outcome $on]
    }
    set results
} -result [list {*}{
    {ladder::mirror: -w 1.001 um is off the 0.005 um grid} drawn
    {ladder::mirror: -l 0.501 um is off the 0.005 um grid} drawn
    {ladder::mirror: -origin 0 0.001 is off the 0.005 um grid} drawn
    {ladder::cc_pair: -w 1.001 um is off the 0.005 um grid} drawn
    {ladder::cc_pair: -l 0.501 um is off the 0.005 um grid} drawn
    {ladder::cc_pair: -origin 0.001 0 is off the 0.005 um grid} drawn
    {ladder::cap_array: -w 2.001 um is off the 0.005 um grid} drawn
    {ladder::cap_array: -origin -0.001 0 is off the 0.005 um grid} drawn
    {ladder::pseudo_res: -w 0.421 um is off the 0.005 um grid} drawn
    {ladder::pseudo_res: -l 0.351 um is off the 0.005 um grid} drawn
    {ladder::pseudo_res: -ring_width 0.341 um is off the 0.005 um grid} drawn
    {ladder::pseudo_res: -clearance 0.401 um is off the 0.005 um grid} drawn
    {ladder::pseudo_res: -origin 0 -0.001 is off the 0.005 um grid} drawn
    {ladder::guard_ring: -box must be a list {x1 y1 x2 y2} in um on the 0.005 um grid (got 0 0 3 3.001)} drawn
    {ladder::guard_ring: -width 0.341 um is off the 0.005 um grid} drawn
    {ladder::guard_ring: -clearance 0.401 um is off the 0.005 um grid} drawn
}]

test limits-counts {every count fails one below its floor and draws at it} -body {
    set results {}
    foreach {past inside} {
        {ladder::mirror -type nfet -w 1 -l 0.5 -devices {a 0}}
        {ladder::mirror -type nfet -w 1 -l 0.5 -devices {a 2}}
        {ladder::mirror -type nfet -w 1 -l 0.5 -devices {a 2} -dummies -1}
        {ladder::mirror -type nfet -w 1 -l 0.5 -devices {a 2} -dummies 0}
        {ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers 2}
        {ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers 4}
        {ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers 4 -dummies -1}
        {ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers 4 -dummies 0}
        {ladder::pseudo_res -pairs 0}
        {ladder::pseudo_res -pairs 1}
        {ladder::pseudo_res -pairs 2 -rows 0}
        {ladder::pseudo_res -pairs 2 -rows 1}
        {ladder::pseudo_res -pairs 2 -rows 3}
        {ladder::pseudo_res -pairs 2 -rows 2}
        {ladder::cap_array -units {a 0} -w 2}
        {ladder::cap_array -units {a 1} -w 2}
        {ladder::cap_array -units {a 2 b 3} -w 2 -rows 0}
        {ladder::cap_array -units {a 2 b 3} -w 2 -rows 1}
        {ladder::cap_array -units {a 2 b 3} -w 2 -rows 6}
        {ladder::cap_array -units {a 2 b 3} -w 2 -rows 5}
    } {
        lappend results [outcome $past] [outcome $inside]
    }
    set results
} -result [list {*}{
    {ladder::mirror: -devices count for a must be an integer of at least 1 (got 0)} drawn
    {ladder::mirror: -dummies must be an integer of at least 0 (got -1)} drawn
    {ladder::cc_pair: -fingers must be a multiple of 4, so that every run of a row is even and both row ends are sources (got 2)} drawn
    {ladder::cc_pair: -dummies must be an integer of at least 0 (got -1)} drawn
    {ladder::pseudo_res: -pairs must be an integer of at least 1 (got 0)} drawn
    {ladder::pseudo_res: -rows must be an integer of at least 1 (got 0)} drawn
    {ladder::pseudo_res: -rows 3 must divide -pairs 2} drawn
    {ladder::cap_array: -units count for a must be an integer of at least 1 (got 0)} drawn
    {ladder::cap_array: -rows must be an integer of at least 1 (got 0)} drawn
    {ladder::cap_array: -rows 6 is more than the 5 units} drawn
}]

test limits-cap-side {a MiM unit of 1.995 or 30.005 um fails and one of 2 or 30 um draws} -body {
    set results {}
    foreach w {1.995 2 30 30.005} {
        lappend results [outcome {ladder::cap_array -units {a 1 b 1} -w $w}]
    }
    set results
} -result {{ladder::cap_array: -w must be at least 2 um (got 1.995)} drawn drawn {ladder::cap_array: -w must be at most 30 um (got 30.005)}}

test limits-ring {ring widths of 0.285 um and clearances of 0.295 um fail, 0.29 and 0.3 um draw} -body {
    set results {}
    foreach {past inside} {
        {ladder::guard_ring -type ptap -box {0 0 3 3} -width 0.285}
        {ladder::guard_ring -type ptap -box {0 0 3 3} -width 0.29}
        {ladder::guard_ring -type ntap -box {0 0 3 3} -clearance 0.295}
        {ladder::guard_ring -type ntap -box {0 0 3 3} -clearance 0.3}
        {ladder::guard_ring -type ptap -box {0 0 3 0}}
        {ladder::guard_ring -type ptap -box {0 0 3 0.005}}
        {ladder::pseudo_res -pairs 1 -ring_width 0.285}
        {ladder::pseudo_res -pairs 1 -ring_width 0.29}
        {ladder::pseudo_res -pairs 1 -clearance 0.295}
        {ladder::pseudo_res -pairs 1 -clearance 0.3}
    } {
        lappend results [outcome $past] [outcome $inside]
    }
    set results
} -result [list {*}{
    {ladder::guard_ring: -width must be at least 0.29 um (got 0.285)} drawn
    {ladder::guard_ring: -clearance must be at least 0.3 um (got 0.295)} drawn
    {ladder::guard_ring: -box must have x2 > x1 and y2 > y1 (got 0 0 3 0)} drawn
    {ladder::pseudo_res: -ring_width must be at least 0.29 um (got 0.285)} drawn
    {ladder::pseudo_res: -clearance must be at least 0.3 um (got 0.295)} drawn
}]

# ---------------------------------------------------------------
# Current mirror
# ---------------------------------------------------------------

test mirror-fingers {each device gets the asked finger count, dummies at both ends} -body {
    newCell [cellName mirror]
    set result [ladder::mirror -type nfet -w 1 -l 0.5 -devices {ref 2 tail 6} -dummies 2]
    list [dict get [device $result ref] fingers] [dict get [device $result tail] fingers] \
        [dict get [device $result dummy] fingers]
} -result {2 6 4}

test mirror-origin {the bbox starts at the origin} -body {
    newCell [cellName mirror]
    set result [ladder::mirror {*}$mirrorArgs -origin {3.5 -2}]
    lrange [dict get $result bbox] 0 1
} -result {3.5 -2.0}

test mirror-centroid {each device centroid is at the array centre where the counts allow} -body {
    set offsets {}
    foreach devices {{mb 2 mt 12} {m4 4 m3 4} {ref 2 out 4} {ref 4 out 8} {a 4 b 8 c 2} {a 2 b 8 c 4}} {
        newCell [cellName mirror]
        set result [ladder::mirror -type pfet -w 0.84 -l 0.5 -devices $devices]
        lassign [dict get $result bbox] x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0}]
        foreach {name fingers} $devices {
            lassign [centroid [dict get [device $result $name] centres]] cx
            set offset [expr {abs($cx - $centre)}]
            progress "$devices: $name centroid offset [format %.4f $offset] um"
            if {$offset > 0.01} {
                lappend offsets "$devices $name $offset"
            }
        }
    }
    set offsets
} -result {}

test mirror-spread {three equal devices keep two off centre, symmetric about it} -body {
    newCell [cellName mirror]
    set result [ladder::mirror -type nfet -w 1 -l 0.5 -devices {a 2 b 2 c 2}]
    lassign [dict get $result bbox] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    set offsets {}
    foreach name {a b c} {
        lassign [centroid [dict get [device $result $name] centres]] cx
        lappend offsets [format %.3f [expr {$cx - $centre}]]
    }
    list [lindex $offsets 0] [expr {[lindex $offsets 1] + [lindex $offsets 2]}]
} -result {0.000 0.0}

test mirror-order {fingers come in drain-sharing pairs mirrored about the centre} -body {
    set orders {}
    foreach devices {{b 2 t 12} {x 4 y 4} {m 2} {r 2 t 6} {a 6 b 6} {a 2 b 2 c 2}} {
        set order [join [ladder::MirrorSequence [dict create {*}$devices]] ""]
        progress "$devices: $order"
        lappend orders $order
    }
    set orders
} -result {ttttttbbtttttt xxyyyyxx mm ttttrrtt aabbaabbbbaa bbaacc}

test mirror-single {a one-device mirror is a plain transistor with dummies} -body {
    newCell [cellName mirror]
    set result [ladder::mirror -type nfet -w 2 -l 1 -devices {m 4}]
    list [dict keys [dict get $result terminals]] [dict get [device $result m] fingers] \
        [dict get [device $result dummy] fingers]
} -result {{source drain.m gate} 4 2}

test mirror-extract-positions {extracted finger positions match the reported centres} -body {
    set cell [cellName mirror_lvs]
    newCell $cell
    set result [ladder::mirror -type pfet -w 1 -l 0.5 -devices {ref 2 out 4}]
    ringAround pfet $result
    set xs {}
    foreach position [extractPositions $cell] {
        lappend xs [lindex $position 1]
    }
    set reported {}
    foreach entry [dict get $result devices] {
        foreach centre [dict get $entry centres] {
            lappend reported [lindex $centre 0]
        }
    }
    set xs [lsort -real $xs]
    set reported [lsort -real $reported]

    # Compare offsets, since extracted positions sit at one gate corner
    set offsets {}
    foreach x $xs r $reported {
        lappend offsets [format %.3f [expr {$r - $x}]]
    }
    list [llength $xs] [llength [lsort -unique $offsets]]
} -result {8 1}

test mirror-offsets {the offsets key gives the centroid offsets of the reported centres} -body {
    set summary {}
    foreach devices {{ref 2 tail 6} {a 2 b 6 c 10} {ref 2 tail 12} {a 2 b 2 c 2}} {
        newCell [cellName mirror]
        set result [ladder::mirror -type nfet -w 1 -l 0.5 -devices $devices -origin {1.5 -3}]
        set expected [centreOffsets $result]
        set misses 0
        foreach {name fingers} $devices {
            foreach reported [dict get $result offsets $name] computed [dict get $expected $name] {
                if {abs($reported - $computed) > 1e-4} {incr misses}
            }
        }
        progress "$devices: offsets [dict get $result offsets]"
        lappend summary [list [lsort [dict keys [dict get $result offsets]]] $misses]
    }
    set summary
} -result {{{ref tail} 0} {{a b c} 0} {{ref tail} 0} {{a b c} 0}}

test mirror-offset-values {the centroid losses of the guide's examples at L = 0.5 um} -body {
    newCell [cellName mirror]
    set result [ladder::mirror -type nfet -w 1 -l 0.5 -devices {ref 2 tail 6}]
    set apart [distance [dict get $result offsets ref] [dict get $result offsets tail]]
    newCell [cellName mirror]
    set result [ladder::mirror -type nfet -w 1 -l 0.5 -devices {a 2 b 6 c 10}]
    set values [list [format %.3f $apart]]
    foreach name {a b c} {
        lappend values [format %.3f [lindex [dict get $result offsets $name] 0]]
    }
    set values
} -result {1.053 1.580 -0.527 0.000}

# ---------------------------------------------------------------
# Common-centroid pair
# ---------------------------------------------------------------

test cc-centroid {both halves share one centroid} -body {
    set misses {}
    foreach {pattern fingers} {abba 4 abba 8 abba 12 quad 4 quad 8 quad 12} {
        newCell [cellName cc]
        set result [ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers $fingers -pattern $pattern]
        set a [centroid [dict get [device $result a] centres]]
        set b [centroid [dict get [device $result b] centres]]
        set gap [distance $a $b]
        progress "$pattern $fingers: centroid distance $gap um"
        if {$gap > 0.01} {
            lappend misses "$pattern $fingers $gap"
        }
        if {[dict get [device $result a] fingers] != $fingers || [dict get [device $result b] fingers] != $fingers} {
            lappend misses "$pattern $fingers finger count"
        }
    }
    set misses
} -result {}

test cc-quad-rows {a quad puts each device in both rows} -body {
    newCell [cellName cc]
    set result [ladder::cc_pair -type pfet -w 1 -l 0.5 -fingers 4 -pattern quad]
    set rows {}
    foreach name {a b} {
        set ys {}
        foreach centre [dict get [device $result $name] centres] {
            lappend ys [lindex $centre 1]
        }
        lappend rows [llength [lsort -unique $ys]]
    }
    set rows
} -result {2 2}

test cc-offsets {the offsets key of both patterns matches the reported centres} -body {
    set summary {}
    foreach {pattern fingers} {abba 4 abba 8 quad 4 quad 12} {
        newCell [cellName cc]
        set result [ladder::cc_pair -type pfet -w 1 -l 0.5 -fingers $fingers -pattern $pattern -origin {-2 4}]
        set expected [centreOffsets $result]
        set largest 0.0
        foreach name {a b} {
            foreach reported [dict get $result offsets $name] computed [dict get $expected $name] {
                set largest [expr {max($largest, abs($reported - $computed))}]
            }
        }
        progress "$pattern $fingers: offsets [dict get $result offsets]"
        lappend summary [list [lsort [dict keys [dict get $result offsets]]] [expr {$largest < 1e-4}] \
            [expr {[largestOffset $result] < 1e-4}]]
    }
    set summary
} -result {{{a b} 1 1} {{a b} 1 1} {{a b} 1 1} {{a b} 1 1}}

# ---------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------

test ring-encloses {the ring encloses every device of its box} -body {
    newCell [cellName ring]
    set result [ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers 4 -pattern quad]
    set ring [ringAround nfet $result]
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    lassign [dict get $result bbox] bx1 by1 bx2 by2
    set outside {}
    foreach entry [dict get $result devices] {
        foreach centre [dict get $entry centres] {
            lassign $centre x y
            if {$x <= $ix1 || $x >= $ix2 || $y <= $iy1 || $y >= $iy2} {
                lappend outside $centre
            }
        }
    }

    # Check that every ring side lies outside the box
    set sides {}
    foreach rect [dict get $ring terminals ring] {
        lassign $rect layer x1 y1 x2 y2
        lappend sides [expr {$x2 <= $bx1 || $x1 >= $bx2 || $y2 <= $by1 || $y1 >= $by2}]
    }
    list $outside $sides [expr {$ix1 < $bx1 && $iy1 < $by1 && $ix2 > $bx2 && $iy2 > $by2}]
} -result {{} {1 1 1 1} 1}

test ring-wrong-type {a ring refuses devices of the other type inside it} -body {
    set messages {}
    foreach {type tap} {pfet ptap nfet ntap} {
        newCell [cellName ring]
        set result [ladder::mirror -type $type -w 1 -l 0.5 -devices {ref 2 tail 6}]
        lappend messages [failure {ladder::guard_ring -type $tap -box [dict get $result bbox]}]
    }

    # Check a bare diffusion as well
    newCell [cellName ring]
    box values 0um 0um 1um 1um
    paint ndiff
    lappend messages [failure {ladder::guard_ring -type ntap -box {-1 -1 2 2}}]
} -result {{ladder::guard_ring: -type ptap would enclose p-type devices outside an n-well in the edit cell (PMOS takes an ntap ring)} {ladder::guard_ring: -type ntap would enclose n-type devices in the edit cell (NMOS takes a ptap ring)} {ladder::guard_ring: -type ntap would enclose n-type devices in the edit cell (NMOS takes a ptap ring)}}

test ring-right-type {rings around devices of their own type still draw} -body {
    set drawn {}

    # Draw rows of one type in a shared ring, as a cell does
    foreach type {nfet pfet} {
        newCell [cellName ring]
        set first [ladder::mirror -type $type -w 1 -l 0.5 -devices {ref 2 tail 6}]
        set y [expr {[lindex [dict get $first bbox] 3] + 0.3}]
        set second [ladder::cc_pair -type $type -w 1 -l 0.5 -fingers 4 -origin [list 0 $y]]
        set box [ladder::Union [list [dict get $first bbox] [dict get $second bbox]]]
        lappend drawn [dict exists [ringAround $type [dict create bbox $box]] inner]
    }

    # Draw a pseudo-resistor with its own ring, then a p-tap ring around it
    newCell [cellName ring]
    set stack [ladder::pseudo_res -pairs 2 -l 5]
    lappend drawn [dict exists $stack rows]
    lappend drawn [dict exists [ladder::guard_ring -type ptap -box [dict get $stack bbox]] inner]
} -result {1 1 1 1}

test ring-clearance-floor {a ring at the 0.3 um floor draws, with its inner edge 0.3 um out} -body {
    newCell [cellName ring]
    set ring [ladder::guard_ring -type ptap -box {0 0 3 3} -clearance 0.3]
    dict get $ring inner
} -result {-0.3 -0.3 3.3 3.3}

# ---------------------------------------------------------------
# Pseudo-resistor
# ---------------------------------------------------------------

test res-folding {rows fold the stack and keep every device} -body {
    newCell [cellName res]
    set flat [ladder::pseudo_res -pairs 4 -rows 1 -l 5]
    newCell [cellName res]
    set folded [ladder::pseudo_res -pairs 4 -rows 4 -l 5]
    set shape {}
    foreach result [list $flat $folded] {
        lassign [dict get $result bbox] x1 y1 x2 y2
        set ys {}
        foreach entry [dict get $result devices] {
            lappend ys [lindex [dict get $entry centres] 0 1]
        }
        lappend shape [list [llength [dict get $result devices]] [llength [lsort -unique $ys]] \
            [expr {($x2 - $x1) > ($y2 - $y1)}]]
    }
    set shape
} -result {{8 1 1} {8 4 1}}

# ---------------------------------------------------------------
# MiM capacitor array
# ---------------------------------------------------------------

test cap-units {each name gets its unit count and the ring its dummies} -body {
    set summary {}
    foreach {units ring} {{a 2 b 6} 1 {a 1 b 2} 0 {a 3 b 3 c 3} 1} {
        newCell [cellName cap]
        set result [ladder::cap_array -units $units -w 3 -dummy_ring $ring]
        set grid [dict get $result grid]
        set rows [llength $grid]
        set columns [llength [lindex $grid 0]]
        set counts {}
        foreach {name asked} $units {
            lappend counts [dict get [device $result $name] fingers]
        }
        set dummies [expr {$ring ? [dict get [device $result dummy] fingers] : 0}]
        lappend summary [list $counts $dummies [expr {$ring ? 2 * ($rows + $columns) + 4 : 0}] \
            [dict exists $result terminals dummy]]
    }
    set summary
} -result {{{2 6} 16 16 1} {{1 2} 0 0 0} {{3 3 3} 16 16 1}}

test cap-centroid {names with even counts share the array centroid} -body {
    set misses {}
    foreach units {{a 2 b 2} {a 4 b 4} {a 2 b 6} {a 2 b 2 c 2 d 2} {a 6 b 3}} {
        newCell [cellName cap]
        set result [ladder::cap_array -units $units -w 2 -dummy_ring 1]
        set centres {}
        foreach {name count} $units {
            lappend centres [centroid [dict get [device $result $name] centres]]
        }
        foreach centre [lrange $centres 1 end] {
            set gap [distance [lindex $centres 0] $centre]
            if {$gap > 0.01} {
                lappend misses "$units $gap"
            }
        }
        progress "$units: grid [join [lmap row [dict get $result grid] {join $row {}}] /]"
    }
    set misses
} -result {}

test cap-terminals {each bottom terminal lists its bus and one met2 track per row} -body {
    newCell [cellName cap]
    set result [ladder::cap_array -units {a 3 b 3} -w 3]
    set rows [llength [dict get $result grid]]
    set summary [list $rows]
    foreach name {a b} {
        set rects [dict get $result terminals bottom.$name]
        set layers [lmap rect $rects {lindex $rect 0}]
        lassign [lindex $rects 0] layer bx1 by1 bx2 by2

        # Check that every track starts under the bus
        set under 0
        foreach rect [lrange $rects 1 end] {
            lassign $rect layer x1 y1 x2 y2
            incr under [expr {$x1 <= $bx1 && $x2 > $bx2 && $y1 >= $by1 && $y2 <= $by2}]
        }
        lappend summary [count $layers] $under
    }
    set summary
} -result {2 {met1 1 met2 2} 2 {met1 1 met2 2} 2}

test cap-pitch {the drawn unit pitch, measured on extracted device positions} -body {
    set measured {}
    foreach {units w rows} {{a 4} 2 {} {a 2 b 2} 2 {} {a 2 b 2} 10 {} {a 3 b 3 c 3} 5 {} {a 3 b 5 c 5} 4 3} {
        set cell [cellName cap_pitch]
        newCell $cell
        set result [ladder::cap_array -units $units -w $w {*}[expr {$rows eq "" ? "" : "-rows $rows"}]]
        set xs {}
        set ys {}
        foreach position [extractPositions $cell] {
            lappend xs [format %.3f [lindex $position 1]]
            lappend ys [format %.3f [lindex $position 2]]
        }
        set xs [lsort -real -unique $xs]
        set ys [lsort -real -unique $ys]
        set px [format %.3f [expr {[lindex $xs 1] - [lindex $xs 0]}]]
        set py [format %.3f [expr {[lindex $ys 1] - [lindex $ys 0]}]]
        set names [expr {[llength $units] / 2}]
        progress "w $w, $names names: pitch $px x $py um (reported [dict get $result pitch])"
        lappend measured [list $w $names $px $py]
    }
    set measured
} -result {{2 1 3.500 3.780} {2 2 3.500 4.240} {10 2 11.500 12.240} {5 3 6.500 7.700} {4 3 5.500 7.160}}

test cap-offsets {the offsets key matches the reported centres} -body {
    set summary {}
    foreach {units ring rows} {{a 2 b 6} 1 {} {a 3 b 5 c 5} 0 {} {a 6 b 3} 1 {} {a 3 b 5 c 5} 1 3 {a 1 b 4} 0 2} {
        newCell [cellName cap]
        set result [ladder::cap_array -units $units -w 4 -dummy_ring $ring -origin {2 1} \
            {*}[expr {$rows eq "" ? "" : "-rows $rows"}]]
        set expected [centreOffsets $result]
        set largest 0.0
        foreach {name count} $units {
            foreach reported [dict get $result offsets $name] computed [dict get $expected $name] {
                set largest [expr {max($largest, abs($reported - $computed))}]
            }
        }
        progress "$units rows [llength [dict get $result grid]]: offsets [dict get $result offsets]"
        lappend summary [expr {$largest < 1e-4}]
    }
    set summary
} -result {1 1 1 1 1}

test cap-offset-values {three odd names in one row lose their centroids by px / 5} -body {
    newCell [cellName cap]
    set result [ladder::cap_array -units {a 3 b 5 c 5} -w 4]
    lassign [dict get $result bbox] x1 y1 x2 y2
    set values [list [llength [dict get $result grid]] [format %.1f [expr {$x2 - $x1}]]]
    foreach name {a b c} {
        lappend values [format %.3f [lindex [dict get $result offsets $name] 0]]
    }
    set values
} -result {1 73.1 0.000 -1.100 1.100}

test cap-rows {three rows hold 13 units with two pads and smaller offsets than one row} -body {
    newCell [cellName cap]
    set single [ladder::cap_array -units {a 3 b 5 c 5} -w 4]
    newCell [cellName cap]
    set folded [ladder::cap_array -units {a 3 b 5 c 5} -w 4 -rows 3]
    set grid [dict get $folded grid]
    progress "rows: [join [lmap row $grid {join [lmap unit $row {string index $unit 0}] {}}] /]"
    progress "largest offset: one row [format %.3f [largestOffset $single]] um, three rows [format %.3f [largestOffset $folded]] um"
    set counts {}
    foreach name {a b c dummy} {
        lappend counts [dict get [device $folded $name] fingers]
    }
    list [llength $grid] [llength [lindex $grid 0]] $counts [count [concat {*}$grid]] \
        [expr {[largestOffset $folded] < [largestOffset $single]}]
} -result {3 5 {3 5 5 2} {a 3 b 5 c 5 dummy 2} 1}

test cap-rows-default {without -rows the row count is the largest divisor up to the square root} -body {
    set summary {}
    foreach units {{a 3 b 5 c 5} {a 2 b 6} {a 3 b 3 c 3} {a 6 b 6}} {
        newCell [cellName cap]
        set plain [ladder::cap_array -units $units -w 2]
        set rows [llength [dict get $plain grid]]
        newCell [cellName cap]
        set given [ladder::cap_array -units $units -w 2 -rows $rows]
        lappend summary [list $rows [expr {[dict get $plain grid] eq [dict get $given grid]}]]
    }
    set summary
} -result {{1 1} {2 1} {3 1} {3 1}}

test cap-rows-symmetry {padded grids keep every centroid on the centre where the counts allow} -body {
    set summary {}
    foreach {units rows} {{a 3 b 5 c 5} 3 {a 4 b 4 c 3} 3 {a 2 b 2 c 3} 2 {a 5 b 5 c 5} 3 {a 6 b 8} 3} {
        newCell [cellName cap]
        set result [ladder::cap_array -units $units -w 3 -rows $rows]
        set grid [dict get $result grid]
        set pads [llength [lsearch -all [concat {*}$grid] dummy]]
        progress "$units rows $rows: [join [lmap row $grid {join [lmap unit $row {string index $unit 0}] {}}] /], largest offset [format %.3f [largestOffset $result]] um"
        lappend summary [list [llength $grid] $pads [expr {[largestOffset $result] < 1e-4}]]
    }
    set summary
} -result {{3 2 1} {3 1 0} {2 1 0} {3 0 1} {3 1 1}}

test cap-rows-terminals {a padded array lists the dummy bus and one dummy track per row} -body {
    set summary {}
    foreach ring {0 1} {
        newCell [cellName cap]
        set result [ladder::cap_array -units {a 3 b 5 c 5} -w 4 -rows 3 -dummy_ring $ring]
        set layers [lmap rect [dict get $result terminals dummy] {lindex $rect 0}]
        lappend summary [count $layers]
    }
    set summary
} -result {{met1 1 met2 3} {met1 1 met2 4}}

test cap-rows-pads {a row count is refused exactly when its grid would hold a row of pads only} -body {
    set results {}
    foreach {units rows} {
        {a 2 b 3} 3
        {a 2 b 2} 3
        {a 2 b 3} 4
        {a 2 b 3} 5
        {a 3 b 3 c 3 d 3 e 3} 7
        {a 1 b 1 c 1 d 1 e 1} 4
        {a 2 b 4} 5
    } {
        newCell [cellName cap]
        if {[catch {ladder::cap_array -units $units -w 2 -rows $rows} result]} {
            set text $result
        } else {
            set text [join [lmap row [dict get $result grid] {
                join [lmap unit $row {expr {$unit eq "dummy" ? "." : $unit}}] ""
            }] /]
        }
        progress "$units rows $rows: $text"
        lappend results $text
    }
    set results
} -result [list {*}{
    ab/b./ba
    .a/bb/a.
    .a/bb/.b/a.
    a/b/b/b/a
    .e./da./bcd/cab/ebc/.ae/.d.
    {ladder::cap_array: -rows 4 would leave a row of pads only (3 pads in 2 columns)}
    {ladder::cap_array: -rows 5 would leave a row of pads only (4 pads in 2 columns)}
}]

# ---------------------------------------------------------------
# Bounding boxes and extraction
# ---------------------------------------------------------------

test bbox-gds {every returned bbox is the extent of the written GDS} -body {
    set cases {
        mirror_n {ladder::mirror -type nfet -w 1 -l 0.5 -devices {ref 2 tail 6} -origin {1 2}}
        mirror_p {ladder::mirror -type pfet -w 0.42 -l 0.35 -devices {a 2} -dummies 0}
        pair_abba {ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers 4}
        pair_quad {ladder::cc_pair -type pfet -w 2 -l 1 -fingers 4 -pattern quad -origin {-3 0}}
        cap {ladder::cap_array -units {a 2 b 2} -w 4}
        cap_ring {ladder::cap_array -units {a 2 b 6} -w 3 -dummy_ring 1}
        cap_rows {ladder::cap_array -units {a 3 b 5 c 5} -w 4 -rows 3 -dummy_ring 1}
        res {ladder::pseudo_res -pairs 3 -rows 3 -l 5 -origin {0.5 0.5}}
        ring_p {ladder::guard_ring -type ptap -box {0 0 3 3}}
        ring_p_wide {ladder::guard_ring -type ptap -box {-2 -2 12 3} -width 1}
        ring_n {ladder::guard_ring -type ntap -box {0 0 3 3}}
    }
    set boxes [dict create]
    set files {}
    set results {}
    foreach {name script} $cases {
        set cell [cellName bbox_$name]
        newCell $cell
        if {[catch {eval $script} result]} {
            lappend results "$name: $result"
            continue
        }
        gds write $cell.gds
        dict set boxes $cell.gds [list $name [dict get $result bbox]]
        lappend files $cell.gds
    }
    set extents [gdsExtents $files]
    foreach file $files {
        lassign [dict get $boxes $file] name bbox
        set extent [dict get $extents $file]
        set worst 0.0
        foreach a $bbox b $extent {
            set worst [expr {max($worst, abs($a - $b))}]
        }
        progress "$name: bbox $bbox, GDS [lmap value $extent {format %.3f $value}]"
        if {$worst > 1e-4} {
            lappend results "$name: bbox $bbox, GDS $extent"
        }
    }
    set results
} -result {}

test extract-empty {an extraction that finds no device fails} -body {
    set cell [cellName empty]
    newCell $cell
    box values 0um 0um 2um 2um
    paint metal1
    failure {extractPositions $cell}
} -match glob -result {extraction of empty_* found no device}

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
