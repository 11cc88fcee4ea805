# Layout primitive test cases

# Keep Magic's own arguments away from tcltest
set ::argv {}
package require tcltest
namespace import ::tcltest::*

set here [file normalize [file dirname [info script]]]
set library [file join [file dirname $here] primitives.tcl]
set scratch [file normalize [file join [pwd] build primitives-tests]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdkRoot $::env(PDK_ROOT)
} else {
    set pdkRoot $::PDK_ROOT
}
set deck [file join $pdkRoot sky130A libs.tech klayout drc sky130A_mr.drc]

# Start from an empty scratch folder
file delete -force $scratch
file mkdir [file join $scratch tcltest]
cd $scratch
configure -verbose {start pass error skip} -tmpdir [file join $scratch tcltest]
testConstraint klayout [expr {[auto_execok klayout] ne "" && [file exists $deck]}]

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

# Run Magic full DRC on the whole edit cell
proc magicDrc {cell} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {$count eq ""} {set count 0}
    foreach {why boxes} [drc listall why] {
        progress "$cell: $why ([llength $boxes])"
    }
    progress "$cell: Magic DRC $count"
    return $count
}

# Run the kit's KLayout deck on one cell written from Magic
proc klayoutDrc {cell} {
    global deck scratch
    load $cell
    gds write $cell.gds
    set report [file join $scratch $cell.lyrdb]
    exec env HOME=$scratch klayout -b -r $deck -rd input=$cell.gds -rd top_cell=$cell \
        -rd report=$report -rd feol=true -rd beol=true -rd offgrid=true \
        >& [file join $scratch $cell.klayout.log]
    set file [open $report]
    set text [read $file]
    close $file
    set items [regexp -all -inline {<item>.*?</item>} $text]
    set rules [dict create]
    foreach item $items {
        regexp {<category>([^<]*)</category>} $item -> rule
        dict incr rules $rule
    }
    dict for {rule count} $rules {
        progress "$cell: KLayout $rule ($count)"
    }
    progress "$cell: KLayout DRC [llength $items]"
    return [llength $items]
}

# Gather several drawn cells under one top cell, side by side
proc gatherCells {top cells} {
    newCell $top
    set x 0
    foreach cell $cells {
        box 0 0 0 0
        getcell $cell
        lassign [box values] x1 y1 x2 y2
        move e [expr {$x - $x1}]i
        set x [expr {$x + $x2 - $x1 + 4000}]
    }
}

# Draw a ring of the right tap type around a MOS primitive
proc ringAround {type result} {
    set tap [expr {$type eq "nfet" ? "ptap" : "ntap"}]
    return [ladder::guard_ring -type $tap -box [dict get $result bbox]]
}

# Label the first rectangle of each terminal (dots become underscores)
proc labelTerminals {result} {
    dict for {name rects} [dict get $result terminals] {
        lassign [lindex $rects 0] layer x1 y1 x2 y2
        set layer [dict get {li locali met1 metal1 met2 metal2 met3 metal3 met4 metal4} $layer]
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label [string map {. _} $name] c $layer
    }
}

# Extract a cell and return its devices as dicts
proc extractDevices {cell} {
    load $cell
    select top cell
    extract all
    ext2spice lvs
    ext2spice
    set file [open $cell.spice]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set nets {}
        set params [dict create]
        foreach word [lrange $line 1 end] {
            if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        lappend devices [dict merge $params [dict create model $model nets $nets]]
    }
    return $devices
}

# Read device positions from the .ext file, in um
proc extPositions {cell} {
    set file [open $cell.ext]
    set text [read $file]
    close $file
    regexp -line {^scale\s+\S+\s+\S+\s+(\S+)} $text -> scale
    set positions {}
    foreach line [split $text \n] {
        if {[regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)} $line -> model x y]} {
            lappend positions [list $model [expr {$x * $scale / 1e8}] [expr {$y * $scale / 1e8}]]
        }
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

test params-negative-width {a negative width fails} -body {
    failure {ladder::mirror -type nfet -w -1 -l 0.5 -devices {a 2}}
} -result {ladder::mirror: -w must be a positive length in um (got -1)}

test params-short-length {a length under the kit minimum fails} -body {
    failure {ladder::cc_pair -type pfet -w 1 -l 0.15 -fingers 2}
} -result {ladder::cc_pair: -l must be at least 0.35 um (got 0.15)}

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

test params-ring-type {a wrong tap type fails} -body {
    failure {ladder::guard_ring -type nwell -box {0 0 2 2}}
} -result {ladder::guard_ring: -type must be one of ptap, ntap (got nwell)}

test params-box {an inverted box fails} -body {
    failure {ladder::guard_ring -type ptap -box {2 2 0 0}}
} -result {ladder::guard_ring: -box must have x2 > x1 and y2 > y1 (got 2 2 0 0)}

test params-box-values {a box that is not four numbers fails} -body {
    failure {ladder::guard_ring -type ptap -box {0 0 1 x}}
} -result {ladder::guard_ring: -box must be a list {x1 y1 x2 y2} in um on the 0.005 um grid (got 0 0 1 x)}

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

set mirrorCells {}
test mirror-drc {mirrors over a range of parameters are clean in Magic} -body {
    set errors 0
    foreach {type w l devices dummies} {
        nfet 0.42 0.35 {a 2} 1
        pfet 0.42 0.35 {a 2} 0
        nfet 1 0.5 {ref 2 tail 6} 1
        pfet 1 0.5 {ref 2 tail 6} 2
        nfet 5 2 {a 4 b 8 c 2} 1
        pfet 0.6 4 {a 2 b 2 c 2} 1
        nfet 2 1 {ref 2 out 4} 0
        pfet 3 0.35 {a 6 b 6} 2
    } {
        set cell [cellName mirror_drc]
        newCell $cell
        set result [ladder::mirror -type $type -w $w -l $l -devices $devices -dummies $dummies]
        ringAround $type $result
        progress "$type w $w l $l $devices dummies $dummies"
        incr errors [magicDrc $cell]
        lappend mirrorCells $cell
    }
    set errors
} -result 0

test mirror-diode {a diode strap inside a ring at 0.8 um clearance is clean and extracts} -body {
    set cell [cellName mirror_lvs]
    newCell $cell
    set result [ladder::mirror -type nfet -w 1 -l 0.5 -devices {ref 2 tail 6}]
    set x2 [lindex [dict get $result bbox] 2]

    # Strap drain.ref to gate with met1 just past the row end
    set ys {}
    foreach net {drain.ref gate} {
        lassign [lindex [dict get $result terminals $net] 0] layer x1 y1 x y2
        box ${x}um ${y1}um [expr {$x2 + 0.43}]um ${y2}um
        paint metal2
        set yc [expr {($y1 + $y2) / 2.0}]
        box [expr {$x2 + 0.14}]um [expr {$yc - 0.13}]um [expr {$x2 + 0.40}]um [expr {$yc + 0.13}]um
        paint via1
        lappend ys $yc
    }
    box [expr {$x2 + 0.14}]um [expr {[lindex $ys 1] - 0.16}]um [expr {$x2 + 0.40}]um [expr {[lindex $ys 0] + 0.16}]um
    paint metal1
    set ring [ladder::guard_ring -type ptap -box [dict get $result bbox] -clearance 0.8]
    labelTerminals $ring
    labelTerminals [dict create terminals [dict create source [dict get $result terminals source]]]
    set errors [magicDrc $cell]
    lappend mirrorCells $cell

    # Sort fingers by how the gate connects
    set kinds {}
    foreach device [extractDevices $cell] {
        lassign [dict get $device nets] drain gate source
        if {$gate eq "source"} {
            lappend kinds dummy
        } elseif {$gate eq $drain || $gate eq $source} {
            lappend kinds diode
        } else {
            lappend kinds plain
        }
    }
    list $errors [count $kinds]
} -result {0 {diode 2 dummy 2 plain 6}}

test mirror-klayout {the same mirrors are clean in the KLayout deck} -constraints klayout -body {
    gatherCells mirror_all $mirrorCells
    klayoutDrc mirror_all
} -result 0

test mirror-extract {the extracted mirror has one gate, one source and one drain net per device} -body {
    set cell [cellName mirror_lvs]
    newCell $cell
    set result [ladder::mirror -type nfet -w 1 -l 0.5 -devices {ref 2 tail 6}]
    labelTerminals $result
    labelTerminals [ringAround nfet $result]
    set devices [extractDevices $cell]
    set models {}
    set sizes {}
    set gates {}
    set drains {}
    set bulks {}
    set dummies 0
    foreach device $devices {
        lassign [dict get $device nets] drain gate source bulk
        lappend models [dict get $device model]
        lappend sizes "[dict get $device w]/[dict get $device l]"
        lappend bulks $bulk
        if {$gate eq "source"} {
            incr dummies
            continue
        }
        lappend gates $gate
        lappend drains [lindex [lsearch -all -inline -not [list $drain $source] source] 0]
        if {$source ne "source" && $drain ne "source"} {
            lappend drains "no source on $drain/$source"
        }
    }
    list [llength $devices] [count $models] [count $sizes] [count $gates] [count $drains] \
        $dummies [count $bulks]
} -result {10 {sky130_fd_pr__nfet_01v8_lvt 10} {1/0.5 10} {gate 8} {drain_ref 2 drain_tail 6} 2 {ring 10}}

test mirror-extract-positions {extracted finger positions match the reported centres} -body {
    set cell [cellName mirror_lvs]
    newCell $cell
    set result [ladder::mirror -type pfet -w 1 -l 0.5 -devices {ref 2 out 4}]
    ringAround pfet $result
    extractDevices $cell
    set xs {}
    foreach position [extPositions $cell] {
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

# Sort extracted devices into dummies with every terminal on source and
# the rest, and name any device that has a drain on source
proc dummyTerminals {devices} {
    set kinds {}
    foreach device $devices {
        lassign [dict get $device nets] drain gate source
        if {$gate eq "source" && $drain eq "source" && $source eq "source"} {
            lappend kinds shorted
        } elseif {$gate eq "source"} {
            lappend kinds "dummy $drain/$source"
        } elseif {$drain eq "source" && $source eq "source"} {
            lappend kinds "shorted $gate"
        } else {
            lappend kinds device
        }
    }
    return [count $kinds]
}

test mirror-dummies {end dummies extract with gate and both diffusions on source} -body {
    set summary {}
    foreach {devices dummies} {{ref 2 tail 6} 1 {mb 2 mt 12} 1 {a 2 b 2 c 2} 2 {m 2} 1} {
        set cell [cellName mirror_lvs]
        newCell $cell
        set result [ladder::mirror -type nfet -w 1 -l 0.5 -devices $devices -dummies $dummies]
        labelTerminals $result
        labelTerminals [ringAround nfet $result]
        set kinds [dummyTerminals [extractDevices $cell]]
        progress "$devices dummies $dummies: $kinds"
        lappend summary $kinds
    }
    set summary
} -result {{device 8 shorted 2} {device 14 shorted 2} {device 6 shorted 4} {device 2 shorted 2}}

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

set ccCells {}
test cc-drc {pairs over a range of parameters are clean in Magic} -body {
    set errors 0
    foreach {type w l fingers pattern dummies} {
        nfet 0.42 0.35 4 abba 1
        pfet 0.42 0.35 4 quad 1
        nfet 2 1 4 abba 0
        pfet 2 1 4 quad 2
        nfet 1 0.5 8 quad 1
        pfet 5 3 8 abba 1
    } {
        set cell [cellName cc_drc]
        newCell $cell
        set result [ladder::cc_pair -type $type -w $w -l $l -fingers $fingers -pattern $pattern -dummies $dummies]
        ringAround $type $result
        progress "$type w $w l $l fingers $fingers $pattern dummies $dummies"
        incr errors [magicDrc $cell]
        lappend ccCells $cell
    }
    set errors
} -result 0

test cc-klayout {the same pairs are clean in the KLayout deck} -constraints klayout -body {
    gatherCells cc_all $ccCells
    klayoutDrc cc_all
} -result 0

test cc-extract {the extracted pair has separate gates and drains and a shared source} -body {
    set cell [cellName cc_lvs]
    newCell $cell
    set result [ladder::cc_pair -type pfet -w 2 -l 1 -fingers 4 -pattern quad]
    labelTerminals $result
    labelTerminals [ringAround pfet $result]
    set pairs {}
    foreach device [extractDevices $cell] {
        lassign [dict get $device nets] drain gate source bulk
        if {$gate eq "source"} {
            lappend pairs dummy
            continue
        }
        set other [lindex [lsearch -all -inline -not [list $drain $source] source] 0]
        lappend pairs "$gate:$other:[dict get $device model]:[dict get $device w]/[dict get $device l]:$bulk"
    }
    count $pairs
} -result {dummy 4 gate_a:drain_a:sky130_fd_pr__pfet_01v8_lvt:2/1:ring 4 gate_b:drain_b:sky130_fd_pr__pfet_01v8_lvt:2/1:ring 4}

test cc-dummies {end dummies of both patterns extract fully on source} -body {
    set summary {}
    foreach {pattern fingers} {abba 4 quad 4 abba 8} {
        set cell [cellName cc_lvs]
        newCell $cell
        set result [ladder::cc_pair -type nfet -w 1 -l 0.5 -fingers $fingers -pattern $pattern]
        labelTerminals $result
        labelTerminals [ringAround nfet $result]
        set kinds [dummyTerminals [extractDevices $cell]]
        progress "$pattern $fingers: $kinds"
        lappend summary $kinds
    }
    set summary
} -result {{device 8 shorted 2} {device 8 shorted 4} {device 16 shorted 2}}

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

set ringCells {}
test ring-drc {rings of both types and several widths are clean in Magic} -body {
    set errors 0
    foreach {type box width} {
        ptap {0 0 0.2 0.2} 0.29
        ntap {0 0 0.2 0.2} 0.29
        ptap {0 0 12 3} 0.34
        ntap {-2 -2 3 9} 0.34
        ptap {0 0 5 5} 1
        ntap {0 0 5 5} 1
    } {
        set cell [cellName ring_drc]
        newCell $cell
        ladder::guard_ring -type $type -box $box -width $width
        progress "$type box $box width $width"
        incr errors [magicDrc $cell]
        lappend ringCells $cell
    }
    set errors
} -result 0

test ring-shared {MOS primitives 0.3 um apart share one ring cleanly} -body {
    set errors 0
    foreach type {nfet pfet} {
        set cell [cellName ring_drc]
        newCell $cell
        set first [ladder::mirror -type $type -w 1 -l 0.5 -devices {ref 2 tail 6}]
        set x [expr {[lindex [dict get $first bbox] 2] + 0.3}]
        set second [ladder::cc_pair -type $type -w 1 -l 0.5 -fingers 4 -origin [list $x 0]]
        set y [expr {[lindex [dict get $first bbox] 3] + 0.3}]
        set third [ladder::mirror -type $type -w 2 -l 1 -devices {a 4} -origin [list 0 $y]]
        set box [ladder::Union [list [dict get $first bbox] [dict get $second bbox] [dict get $third bbox]]]
        ringAround $type [dict create bbox $box]
        progress "$type: three primitives in one ring"
        incr errors [magicDrc $cell]
        lappend ringCells $cell
    }
    set errors
} -result 0

test ring-clearance {a ring 0.3 um from a MOS primitive is clean} -body {
    set errors 0
    foreach {type tap} {nfet ptap pfet ntap} {
        set cell [cellName ring_drc]
        newCell $cell
        set result [ladder::mirror -type $type -w 1 -l 0.5 -devices {ref 2 tail 6}]
        ladder::guard_ring -type $tap -box [dict get $result bbox] -clearance 0.3
        progress "$type with a $tap ring at 0.3 um"
        incr errors [magicDrc $cell]
        lappend ringCells $cell
    }
    set errors
} -result 0

test ring-neighbours {neighbouring rings at the documented spacings are clean} -body {
    set errors 0
    foreach {left right gap} {ptap ntap 0.13 ntap ptap 0.13 ntap ntap 1.27 ptap ptap 0.27 ptap ptap -0.34} {
        set cell [cellName ring_drc]
        newCell $cell
        set first [ladder::guard_ring -type $left -box {0 0 3 3}]

        # Place the second ring so that its bbox starts gap um to the right
        set margin [expr {0.4 + 0.34 + ($right eq "ntap" ? 0.18 : 0)}]
        set x [expr {[lindex [dict get $first bbox] 2] + $gap + $margin}]
        ladder::guard_ring -type $right -box [list $x 0 [expr {$x + 3}] 3]
        progress "$left then $right, bbox gap $gap um"
        incr errors [magicDrc $cell]
        lappend ringCells $cell
    }
    set errors
} -result 0

test ring-klayout {the same rings are clean in the KLayout deck} -constraints klayout -body {
    gatherCells ring_all $ringCells
    klayoutDrc ring_all
} -result 0

test ring-extract {the MOS bulk of every device is the ring net} -body {
    set cell [cellName ring_lvs]
    newCell $cell
    set result [ladder::mirror -type pfet -w 1 -l 0.5 -devices {a 4}]
    labelTerminals [ringAround pfet $result]
    set bulks {}
    foreach device [extractDevices $cell] {
        lappend bulks [lindex [dict get $device nets] 3]
    }
    count $bulks
} -result {ring 6}

# ---------------------------------------------------------------
# Pseudo-resistor
# ---------------------------------------------------------------

set stackCells {}
test res-drc {pseudo-resistors over a range of parameters are clean in Magic} -body {
    set errors 0
    foreach {pairs rows w l} {
        1 1 0.42 20
        2 1 0.42 20
        2 2 0.42 20
        3 1 0.42 5
        3 3 0.42 0.35
        4 2 1 5
        6 3 0.42 10
    } {
        set cell [cellName res_drc]
        newCell $cell
        ladder::pseudo_res -pairs $pairs -rows $rows -w $w -l $l
        progress "pairs $pairs rows $rows w $w l $l"
        incr errors [magicDrc $cell]
        lappend stackCells $cell
    }
    set errors
} -result 0

test res-klayout {the same pseudo-resistors are clean in the KLayout deck} -constraints klayout -body {
    gatherCells res_all $stackCells
    klayoutDrc res_all
} -result 0

# Walk the series chain from a to b and report what it finds
proc seriesChain {devices} {
    set byNet [dict create]
    set index 0
    foreach device $devices {
        lassign [dict get $device nets] drain gate source bulk
        dict lappend byNet $drain $index
        dict lappend byNet $source $index
        incr index
    }
    set net a
    set used {}
    set path {}
    set gateTies 0
    while {$net ne "b"} {
        set next ""
        foreach index [dict get $byNet $net] {
            if {$index ni $used} {
                set next $index
                break
            }
        }
        if {$next eq ""} {
            return "chain broken at $net"
        }
        lappend used $next
        lassign [dict get [lindex $devices $next] nets] drain gate source bulk
        set net [expr {$drain eq $net ? $source : $drain}]
        if {$gate eq $drain || $gate eq $source} {
            incr gateTies
        }
        lappend path $net
    }
    return [list [llength $used] $gateTies [lsearch $path mid]]
}

test res-extract {2N pfets in series from a to b, gates on the pair middles, well on mid} -body {
    set summary {}
    foreach {pairs rows} {2 1 3 1 4 2} {
        set cell [cellName res_lvs]
        newCell $cell
        set result [ladder::pseudo_res -pairs $pairs -rows $rows -w 0.42 -l 5]
        labelTerminals $result
        set devices [extractDevices $cell]
        set models {}
        set bulks {}
        foreach device $devices {
            lappend models "[dict get $device model]:[dict get $device w]/[dict get $device l]"
            lappend bulks [lindex [dict get $device nets] 3]
        }

        # Check that the middle node sits after N of the 2N devices
        lassign [seriesChain $devices] length ties midIndex
        progress "pairs $pairs rows $rows: [llength $devices] devices, chain $length, mid after [expr {$midIndex + 1}]"
        lappend summary [list [count $models] [count $bulks] $length $ties [expr {$midIndex + 1}]]
    }
    set summary
} -result {{{sky130_fd_pr__pfet_01v8_lvt:0.42/5 4} {mid 4} 4 4 2} {{sky130_fd_pr__pfet_01v8_lvt:0.42/5 6} {mid 6} 6 6 3} {{sky130_fd_pr__pfet_01v8_lvt:0.42/5 8} {mid 8} 8 8 4}}

test res-crossing {a met2 wire across a stack between its pads is clean and joins no net} -body {
    set summary {}
    foreach {pairs rows} {3 3 2 2 5 5} {
        set cell [cellName res_lvs]
        newCell $cell
        set result [ladder::pseudo_res -pairs $pairs -rows $rows -l 5]
        labelTerminals $result
        lassign [dict get $result bbox] x1 y1 x2 y2
        lassign [lindex [dict get $result terminals a] 0] layer ax1 ay1 ax2 ay2

        # Cross in the gap below the last row, where an odd middle climbs
        set y [expr {$ay2 + 0.6 + ($rows - 1) * 1.32 - 0.6}]
        box ${x1}um ${y}um ${x2}um [expr {$y + 0.3}]um
        paint metal2
        label cross c metal2
        set errors [magicDrc $cell]

        # Look for the crossing label merged into another net
        extractDevices $cell
        set file [open $cell.ext]
        set merged [regexp -all -line {^equiv .*"cross"} [read $file]]
        close $file
        progress "pairs $pairs rows $rows: DRC $errors, nets merged with the crossing $merged"
        lappend summary [list $errors $merged]
    }
    set summary
} -result {{0 0} {0 0} {0 0}}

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
    foreach {units w} {{a 4} 2 {a 2 b 2} 2 {a 2 b 2} 10 {a 3 b 3 c 3} 5} {
        set cell [cellName cap_pitch]
        newCell $cell
        set result [ladder::cap_array -units $units -w $w]
        extractDevices $cell
        set xs {}
        set ys {}
        foreach position [extPositions $cell] {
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
} -result {{2 1 3.500 3.780} {2 2 3.500 4.240} {10 2 11.500 12.240} {5 3 6.500 7.700}}

set capCells {}
test cap-drc {arrays over a range of parameters are clean in Magic} -body {
    set errors 0
    foreach {units w ring} {
        {a 1} 2 0
        {a 2 b 2} 2 1
        {a 1 b 2} 5 0
        {a 4 b 4} 5.005 1
        {a 3 b 3 c 3} 2 1
        {a 2 b 2 c 2 d 2} 4 0
        {a 2 b 2} 30 1
    } {
        set cell [cellName cap_drc]
        newCell $cell
        ladder::cap_array -units $units -w $w -dummy_ring $ring
        progress "units $units w $w ring $ring"
        incr errors [magicDrc $cell]
        lappend capCells $cell
    }
    set errors
} -result 0

test cap-keepout {other met3 1.2 um outside the array bbox is clean} -body {
    set errors 0
    foreach {units ring} {{a 2 b 2} 0 {a 2 b 2} 1 {a 1 b 2 c 3} 0} {
        set cell [cellName cap_drc]
        newCell $cell
        set result [ladder::cap_array -units $units -w 3 -dummy_ring $ring]
        lassign [dict get $result bbox] x1 y1 x2 y2

        # Frame the array with met3 that belongs to nothing in it
        foreach rect [list \
            [list [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x1 - 1.2}] [expr {$y2 + 1.5}]] \
            [list [expr {$x2 + 1.2}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]] \
            [list [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y1 - 1.2}]] \
            [list [expr {$x1 - 1.5}] [expr {$y2 + 1.2}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]]] {
            lassign $rect a b c d
            box ${a}um ${b}um ${c}um ${d}um
            paint metal3
        }
        progress "units $units ring $ring with a met3 frame"
        incr errors [magicDrc $cell]
        lappend capCells $cell
    }
    set errors
} -result 0

test cap-klayout {the same arrays are clean in the KLayout deck} -constraints klayout -body {
    gatherCells cap_all $capCells
    klayoutDrc cap_all
} -result 0

test cap-extract {units extract as cap_mim_m3_1 on the right plates} -body {
    set cell [cellName cap_lvs]
    newCell $cell
    set result [ladder::cap_array -units {a 2 b 6} -w 4 -dummy_ring 1]
    labelTerminals $result
    set plates {}
    foreach device [extractDevices $cell] {
        lappend plates "[join [dict get $device nets] :]:[dict get $device model]:[dict get $device w]x[dict get $device l]"
    }
    count $plates
} -result {dummy:dummy:sky130_fd_pr__cap_mim_m3_1:4x4 16 top:bottom_a:sky130_fd_pr__cap_mim_m3_1:4x4 2 top:bottom_b:sky130_fd_pr__cap_mim_m3_1:4x4 6}

# ---------------------------------------------------------------
# Summary
# ---------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
set failed
