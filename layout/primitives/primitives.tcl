# Ladder layout primitives

namespace eval ladder {
    namespace export mirror cc_pair cap_array pseudo_res guard_ring

    # Paint order, lowest layer first
    variable paintOrder {
        nwell ndiff pdiff psubdiff nsubdiff poly nfetlvt pfetlvt
        ndc pdc pc psc nsc locali mcon metal1 via1 metal2 via2 metal3
        mimcap mimcc via3 metal4
    }

    # Extracted device names
    variable model {
        nfet sky130_fd_pr__nfet_01v8_lvt
        pfet sky130_fd_pr__pfet_01v8_lvt
        cap  sky130_fd_pr__cap_mim_m3_1
    }

    # MOS row sizes (nm)
    variable gateToContact 60
    variable contactSize 170
    variable trackPitch 460

    # Growth of the layers that Magic adds on GDS write (nm)
    # The implants stand 0.125 um beyond diffusion and tap, lvtn 0.18 um
    # beyond the gate and npc 0.1 um beyond the poly contact cut.
    variable writtenGrowth {
        ndiff 125 pdiff 125 psubdiff 125 nsubdiff 125
        nfetlvt 180 pfetlvt 180 pc 100
    }
}

# ---------------------------------------------------------------
# Parameter checks
# ---------------------------------------------------------------

proc ladder::Options {caller known required defaults arglist} {
    if {[llength $arglist] % 2} {
        error "$caller: parameters must come as -name value pairs"
    }
    set options $defaults
    set given {}
    foreach {key value} $arglist {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $known} {
            error "$caller: unknown parameter $key (known: -[join $known { -}])"
        }
        if {$name in $given} {
            error "$caller: parameter $key is given twice"
        }
        lappend given $name
        dict set options $name $value
    }
    foreach name $required {
        if {![dict exists $options $name]} {
            error "$caller: missing required parameter -$name"
        }
    }
    return $options
}

# Check a length in um and return it in nm
proc ladder::Length {caller name value {min ""} {max ""}} {
    if {![string is double -strict $value] || !($value > 0 && $value < 1e5)} {
        error "$caller: -$name must be a positive length in um (got $value)"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5} {
        error "$caller: -$name $value um is off the 0.005 um grid"
    }
    if {$min ne "" && $nm < round($min * 1000.0)} {
        error "$caller: -$name must be at least $min um (got $value)"
    }
    if {$max ne "" && $nm > round($max * 1000.0)} {
        error "$caller: -$name must be at most $max um (got $value)"
    }
    return $nm
}

# Check a gate length in um against the floor of its device type
# The 0.35 um floor of nfet is the specification's, as the kit's
# nfet_01v8_lvt goes down to 0.15 um. For pfet_01v8_lvt it is the kit's.
proc ladder::GateLength {caller type value} {
    set nm [Length $caller l $value]
    if {$nm < 350} {
        if {$type eq "nfet"} {
            error "$caller: -l must be at least 0.35 um, the specification's floor for nfet (the kit's nfet_01v8_lvt allows 0.15 um) (got $value)"
        }
        error "$caller: -l must be at least 0.35 um, the kit's minimum for pfet_01v8_lvt (got $value)"
    }
    return $nm
}

proc ladder::Count {caller name value {min 0}} {
    if {![string is integer -strict $value] || $value < $min} {
        error "$caller: -$name must be an integer of at least $min (got $value)"
    }
    return [expr {int($value)}]
}

proc ladder::Choice {caller name value choices} {
    if {$value ni $choices} {
        error "$caller: -$name must be one of [join $choices {, }] (got $value)"
    }
    return $value
}

proc ladder::Point {caller name value} {
    if {[llength $value] != 2} {
        error "$caller: -$name must be a list {x y} in um (got $value)"
    }
    set point {}
    foreach coordinate $value {
        if {![string is double -strict $coordinate] || !(abs($coordinate) < 1e6)} {
            error "$caller: -$name must be a list {x y} in um (got $value)"
        }
        set nm [expr {round($coordinate * 1000.0)}]
        if {abs($coordinate * 1000.0 - $nm) > 1e-6 || $nm % 5} {
            error "$caller: -$name $value is off the 0.005 um grid"
        }
        lappend point $nm
    }
    return $point
}

# Check a list of name/count pairs and return it as a dict
proc ladder::NameCounts {caller name value {min 1}} {
    if {[llength $value] == 0 || [llength $value] % 2} {
        error "$caller: -$name must be a list of name/count pairs (got $value)"
    }
    set result [dict create]
    foreach {key count} $value {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $key]} {
            error "$caller: -$name has a bad name \"$key\" (use letters, digits and _)"
        }
        if {$key eq "dummy"} {
            error "$caller: -$name may not use the name dummy"
        }
        if {[dict exists $result $key]} {
            error "$caller: -$name names $key twice"
        }
        if {![string is integer -strict $count] || $count < $min} {
            error "$caller: -$name count for $key must be an integer of at least $min (got $count)"
        }
        dict set result $key [expr {int($count)}]
    }
    return $result
}

# ---------------------------------------------------------------
# Geometry helpers (nm)
# ---------------------------------------------------------------

proc ladder::Union {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box a b c d
        if {$a < $x1} {set x1 $a}
        if {$b < $y1} {set y1 $b}
        if {$c > $x2} {set x2 $c}
        if {$d > $y2} {set y2 $d}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ladder::ShapesBox {shapes} {
    set boxes {}
    foreach shape $shapes {
        lappend boxes [lrange $shape 1 4]
    }
    return [Union $boxes]
}

# Return the extent of shapes as Magic writes them to GDS
proc ladder::WrittenBox {shapes} {
    variable writtenGrowth
    set boxes {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set grow 0
        if {[dict exists $writtenGrowth $layer]} {
            set grow [dict get $writtenGrowth $layer]
        }
        lappend boxes [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    }
    return [Union $boxes]
}

# Halve a length onto the 5 nm grid
proc ladder::Half {nm} {
    return [expr {($nm / 10) * 5}]
}

proc ladder::Um {nm} {
    return [expr {$nm / 1000.0}]
}

# Map Magic layers to report names
proc ladder::LayerName {layer} {
    return [dict get {locali li metal1 met1 metal2 met2 metal3 met3 metal4 met4} $layer]
}

# Shift a layout to its origin, paint it and return the report in um
proc ladder::Place {layout origin} {
    lassign [dict get $layout bbox] bx1 by1
    lassign $origin ox oy
    set dx [expr {$ox - $bx1}]
    set dy [expr {$oy - $by1}]
    PaintShapes [dict get $layout shapes] $dx $dy
    return [Report $layout $dx $dy]
}

proc ladder::PaintShapes {shapes dx dy} {
    variable paintOrder

    # Group shapes by layer
    set byLayer [dict create]
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ni $paintOrder} {
            error "ladder: internal error, no paint order for layer $layer"
        }
        dict lappend byLayer $layer [list $x1 $y1 $x2 $y2]
    }

    # Paint in layer order
    # Coordinates go to box values with a um suffix, because bare numbers
    # are read in lambda there while box values reports internal units.
    foreach layer $paintOrder {
        if {![dict exists $byLayer $layer]} continue
        foreach box [dict get $byLayer $layer] {
            lassign $box x1 y1 x2 y2
            set values {}
            foreach value [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {
                lappend values [format %.3fum [expr {$value / 1000.0}]]
            }
            box values {*}$values
            paint $layer
        }
    }
}

# Convert terminals, devices and bbox to um after a shift
proc ladder::Report {layout dx dy} {
    set shift [list $dx $dy $dx $dy]
    set terminals [dict create]
    dict for {name rects} [dict get $layout terminals] {
        set list {}
        foreach rect $rects {
            set row [list [LayerName [lindex $rect 0]]]
            foreach value [lrange $rect 1 4] offset $shift {
                lappend row [Um [expr {$value + $offset}]]
            }
            lappend list $row
        }
        dict set terminals $name $list
    }
    set devices {}
    foreach device [dict get $layout devices] {
        set centres {}
        foreach centre [dict get $device centres] {
            lassign $centre x y
            lappend centres [list [Um [expr {$x + $dx}]] [Um [expr {$y + $dy}]]]
        }
        dict set device centres $centres
        dict set device w [Um [dict get $device w]]
        dict set device l [Um [dict get $device l]]
        lappend devices $device
    }
    set bbox {}
    foreach value [dict get $layout bbox] offset $shift {
        lappend bbox [Um [expr {$value + $offset}]]
    }
    set result [dict create bbox $bbox terminals $terminals devices $devices]
    foreach key {pitch grid} {
        if {[dict exists $layout $key]} {
            dict set result $key [dict get $layout $key]
        }
    }
    return $result
}

# Give the centroid offset of every named device from the array centre
# The centre is the middle of all reported centres, dummies included.
proc ladder::Offsets {devices} {
    set xs {}
    set ys {}
    foreach device $devices {
        foreach centre [dict get $device centres] {
            lappend xs [lindex $centre 0]
            lappend ys [lindex $centre 1]
        }
    }
    set mx [expr {([::tcl::mathfunc::min {*}$xs] + [::tcl::mathfunc::max {*}$xs]) / 2.0}]
    set my [expr {([::tcl::mathfunc::min {*}$ys] + [::tcl::mathfunc::max {*}$ys]) / 2.0}]
    set offsets [dict create]
    foreach device $devices {
        set name [dict get $device name]
        if {$name eq "dummy"} continue
        set sx 0.0
        set sy 0.0
        set centres [dict get $device centres]
        foreach centre $centres {
            set sx [expr {$sx + [lindex $centre 0]}]
            set sy [expr {$sy + [lindex $centre 1]}]
        }
        set count [llength $centres]
        dict set offsets $name [list [expr {round(($sx / $count - $mx) * 1e4) / 1e4}] \
            [expr {round(($sy / $count - $my) * 1e4) / 1e4}]]
    }
    return $offsets
}

# Check that Magic has the sky130A technology loaded
proc ladder::CheckTech {caller} {
    if {[info commands ::tech] eq ""} {
        error "$caller: must run inside Magic"
    }
    if {[tech name] ne "sky130A"} {
        error "$caller: Magic has technology [tech name] loaded, expected sky130A"
    }
}

# ---------------------------------------------------------------
# Finger order
# ---------------------------------------------------------------

# Interleave names in proportion to their counts
proc ladder::Spread {names counts} {
    set total 0
    foreach count $counts {incr total $count}
    set placed [lrepeat [llength $names] 0]
    set sequence {}
    for {set k 0} {$k < $total} {incr k} {
        set best -1
        set bestScore 0
        set index -1
        foreach name $names count $counts used $placed {
            incr index
            if {$used >= $count} continue
            set score [expr {double($count) * ($k + 1) / $total - $used}]
            if {$best < 0 || $score > $bestScore + 1e-9} {
                set best $index
                set bestScore $score
            }
        }
        lappend sequence [lindex $names $best]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $sequence
}

# Order mirror fingers around the row centre
# Fingers come in pairs that share a drain, so every run of one device is
# even and both row ends are sources. The pair tokens form a palindrome with
# at most one device in the centre. Further devices with an odd number of
# pairs are placed in reflected pairs of different names next to the centre,
# so their centroids are off centre.
proc ladder::MirrorSequence {devices} {
    set names [dict keys $devices]

    # Count pair tokens per half
    set halfCounts {}
    set odd {}
    foreach name $names {
        set pairs [expr {[dict get $devices $name] / 2}]
        lappend halfCounts [expr {$pairs / 2}]
        if {$pairs % 2} {
            lappend odd [list $name [dict get $devices $name]]
        }
    }

    # Give the centre to the largest odd device
    set odd [lmap entry [lsort -integer -decreasing -index 1 $odd] {lindex $entry 0}]
    set centre {}
    if {[llength $odd] % 2} {
        set centre [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }

    set half [Spread $names $halfCounts]
    set left $half
    set right [lreverse $half]
    foreach {first second} $odd {
        lappend left $first
        set right [linsert $right 0 $second]
    }

    set sequence {}
    foreach name [concat $left $centre $right] {
        lappend sequence $name $name
    }
    return $sequence
}

# Assign a net to every diffusion of a row
# Diffusions alternate source and drain, and one between two different
# devices must be a source. Both row ends must be sources, so that every
# dummy has its gate and both diffusions on the source net.
proc ladder::RowNets {caller sequence dummies} {
    set count [llength $sequence]
    set run 1
    for {set j 1} {$j <= $count} {incr j} {
        if {$j < $count && [lindex $sequence $j-1] eq [lindex $sequence $j]} {
            incr run
            continue
        }
        if {$run % 2} {
            error "$caller: finger order $sequence has a run of $run [lindex $sequence $j-1] fingers, so a drain would sit at a device boundary or a row end (every run must be even)"
        }
        set run 1
    }
    set nets [lrepeat $dummies source]
    for {set j 0} {$j <= $count} {incr j} {
        if {$j % 2 == 0} {
            lappend nets source
        } else {
            lappend nets drain.[lindex $sequence $j-1]
        }
    }
    return [concat $nets [lrepeat $dummies source]]
}

# ---------------------------------------------------------------
# MOS row
# ---------------------------------------------------------------

# Build one row of fingers on a common diffusion (nm, diffusion bottom at
# y 0, first contact at x 0)
# Source and drain straps rise on met1 to met2 tracks above the row, and
# gates drop through poly contacts to met2 tracks below it. Dummy gates
# (gate net "") are tied with li to the outer diffusion, which is on the
# source net.
proc ladder::MosRow {type w l fingers gateNets diffNets sdTracks gateTracks} {
    variable gateToContact
    variable contactSize
    variable trackPitch
    if {$type eq "nfet"} {
        lassign {ndiff ndc nfetlvt} diff contact fet
    } else {
        lassign {pdiff pdc pfetlvt} diff contact fet
    }
    set half [expr {$contactSize / 2}]
    set edge [expr {$half + $gateToContact}]
    set pitch [expr {$l + 2 * $gateToContact + $contactSize}]
    set count [llength $fingers]
    set right [expr {$count * $pitch}]
    set shapes {}

    # Place tracks
    set sdY [dict create]
    set k 0
    foreach net $sdTracks {
        dict set sdY $net [expr {$w + 250 + $k * $trackPitch}]
        incr k
    }
    set gateY [dict create]
    set k 0
    foreach net $gateTracks {
        dict set gateY $net [expr {-950 - $k * $trackPitch}]
        incr k
    }

    # Draw diffusion
    lappend shapes [list $diff -$edge 0 [expr {$right + $edge}] $w]

    # Contact and strap every diffusion
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$i * $pitch}]
        set y [dict get $sdY [lindex $diffNets $i]]
        lappend shapes [list $contact [expr {$x - $half}] 60 [expr {$x + $half}] [expr {$w - 60}]]
        lappend shapes [list locali [expr {$x - $half}] -20 [expr {$x + $half}] [expr {$w + 20}]]
        lappend shapes [list mcon [expr {$x - $half}] 60 [expr {$x + $half}] [expr {$w - 60}]]
        lappend shapes [list metal1 [expr {$x - 130}] 0 [expr {$x + 130}] [expr {$y + 160}]]
        lappend shapes [list via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]]
    }

    # Draw gates
    set centres [dict create]
    for {set j 0} {$j < $count} {incr j} {
        set x1 [expr {$j * $pitch + $edge}]
        set x2 [expr {$x1 + $l}]
        set xg [expr {$x1 + [Half $l]}]
        lappend shapes [list poly $x1 -525 $x2 [expr {$w + 130}]]
        lappend shapes [list $fet $x1 0 $x2 $w]
        lappend shapes [list pc [expr {$xg - $half}] -445 [expr {$xg + $half}] -275]
        dict lappend centres [lindex $fingers $j] [list [expr {$x1 + $l / 2.0}] [expr {$w / 2.0}]]
        set net [lindex $gateNets $j]
        if {$net eq ""} continue
        set y [dict get $gateY $net]
        lappend shapes [list locali [expr {$xg - $half}] -720 [expr {$xg + $half}] -195]
        lappend shapes [list mcon [expr {$xg - $half}] -720 [expr {$xg + $half}] -550]
        lappend shapes [list metal1 [expr {$xg - 130}] [expr {$y - 160}] [expr {$xg + 130}] -490]
        lappend shapes [list via1 [expr {$xg - 130}] [expr {$y - 130}] [expr {$xg + 130}] [expr {$y + 130}]]
    }

    # Tie dummy gates, left then right
    set last -1
    while {$last + 1 < $count && [lindex $gateNets $last+1] eq ""} {incr last}
    if {$last >= 0} {
        set xg [expr {$last * $pitch + $edge + [Half $l]}]
        lappend shapes [list locali -$half -445 [expr {$xg + $half + 80}] -275]
        lappend shapes [list locali -$half -445 $half -20]
    }
    set first $count
    while {$first - 1 > $last && [lindex $gateNets $first-1] eq ""} {incr first -1}
    if {$first < $count} {
        set xg [expr {$first * $pitch + $edge + [Half $l]}]
        lappend shapes [list locali [expr {$xg - $half - 80}] -445 [expr {$right + $half}] -275]
        lappend shapes [list locali [expr {$right - $half}] -445 [expr {$right + $half}] -20]
    }

    # Draw tracks
    set tracks [dict create]
    dict for {net y} $sdY {
        dict set tracks $net [list metal2 -160 [expr {$y - 150}] [expr {$right + 160}] [expr {$y + 150}]]
    }
    dict for {net y} $gateY {
        dict set tracks $net [list metal2 -160 [expr {$y - 150}] [expr {$right + 160}] [expr {$y + 150}]]
    }
    foreach rect [dict values $tracks] {
        lappend shapes $rect
    }

    set top [expr {[::tcl::mathfunc::max {*}[dict values $sdY]] + 160}]
    set bottom [expr {[::tcl::mathfunc::min {*}[dict values $gateY]] - 160}]
    set bbox [Union [list [list -160 $bottom [expr {$right + 160}] $top] [WrittenBox $shapes]]]
    return [dict create shapes $shapes tracks $tracks centres $centres bbox $bbox]
}

proc ladder::MoveShapes {shapes dx dy} {
    set moved {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lappend moved [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

proc ladder::MosDevices {type w l names centres} {
    variable model
    set devices {}
    if {[dict exists $centres dummy]} {
        lappend names dummy
    }
    foreach name $names {
        set list [dict get $centres $name]
        lappend devices [dict create name $name type [dict get $model $type] \
            w $w l $l fingers [llength $list] centres $list]
    }
    return $devices
}

# ---------------------------------------------------------------
# Current mirror
# ---------------------------------------------------------------

proc ladder::mirror {args} {
    set caller ladder::mirror
    set options [Options $caller {type w l devices dummies origin} {type w l devices} \
        {dummies 1 origin {0 0}} $args]
    set type [Choice $caller type [dict get $options type] {nfet pfet}]
    set w [Length $caller w [dict get $options w] 0.42]
    set l [GateLength $caller $type [dict get $options l]]
    set devices [NameCounts $caller devices [dict get $options devices]]
    set dummies [Count $caller dummies [dict get $options dummies]]
    set origin [Point $caller origin [dict get $options origin]]
    dict for {name count} $devices {
        if {$count % 2} {
            error "$caller: -devices finger count of $name must be even, so that both row ends are sources (got $count)"
        }
    }
    CheckTech $caller

    # Order fingers and nets
    # Dummy gates go to source, so there is no separate dummy rail.
    set sequence [MirrorSequence $devices]
    set fingers [concat [lrepeat $dummies dummy] $sequence [lrepeat $dummies dummy]]
    set gateNets {}
    foreach finger $fingers {
        lappend gateNets [expr {$finger eq "dummy" ? "" : "gate"}]
    }
    set diffNets [RowNets $caller $sequence $dummies]
    set sdTracks [list source]
    foreach name [dict keys $devices] {
        lappend sdTracks drain.$name
    }

    set row [MosRow $type $w $l $fingers $gateNets $diffNets $sdTracks {gate}]
    set terminals [dict create]
    dict for {net rect} [dict get $row tracks] {
        dict set terminals $net [list $rect]
    }
    set layout [dict create shapes [dict get $row shapes] terminals $terminals \
        bbox [dict get $row bbox] \
        devices [MosDevices $type $w $l [dict keys $devices] [dict get $row centres]]]
    set result [Place $layout $origin]
    dict set result offsets [Offsets [dict get $result devices]]
    return $result
}

# ---------------------------------------------------------------
# Common-centroid pair
# ---------------------------------------------------------------

proc ladder::cc_pair {args} {
    variable trackPitch
    set caller ladder::cc_pair
    set options [Options $caller {type w l fingers pattern dummies origin} \
        {type w l fingers} {pattern abba dummies 1 origin {0 0}} $args]
    set type [Choice $caller type [dict get $options type] {nfet pfet}]
    set w [Length $caller w [dict get $options w] 0.42]
    set l [GateLength $caller $type [dict get $options l]]
    set fingers [Count $caller fingers [dict get $options fingers] 2]
    set pattern [Choice $caller pattern [dict get $options pattern] {abba quad}]
    set dummies [Count $caller dummies [dict get $options dummies]]
    set origin [Point $caller origin [dict get $options origin]]
    if {$fingers % 2} {
        error "$caller: -fingers must be even (got $fingers)"
    }
    if {$fingers % 4} {
        error "$caller: -fingers must be a multiple of 4, so that every run of a row is even and both row ends are sources (got $fingers)"
    }
    CheckTech $caller

    # Lay out the rows of the pattern
    set half [expr {$fingers / 2}]
    if {$pattern eq "abba"} {
        set rows [list [concat [lrepeat $half a] [lrepeat $fingers b] [lrepeat $half a]]]
    } else {
        set rows [list [concat [lrepeat $half a] [lrepeat $half b]] \
            [concat [lrepeat $half b] [lrepeat $half a]]]
    }

    set sdTracks {source drain.a drain.b}
    set gateTracks {gate.a gate.b}
    set shapes {}
    set terminals [dict create]
    set centres [dict create a {} b {}]
    set boxes {}
    set offset 0
    foreach sequence $rows {
        set fingerList [concat [lrepeat $dummies dummy] $sequence [lrepeat $dummies dummy]]
        set gateNets {}
        foreach finger $fingerList {
            lappend gateNets [expr {$finger eq "dummy" ? "" : "gate.$finger"}]
        }
        set row [MosRow $type $w $l $fingerList $gateNets [RowNets $caller $sequence $dummies] \
            $sdTracks $gateTracks]

        # Stack rows upwards
        lassign [dict get $row bbox] x1 y1 x2 y2
        if {$boxes ne ""} {
            set offset [expr {[lindex $boxes end 3] + 300 - $y1}]
        }
        lappend shapes {*}[MoveShapes [dict get $row shapes] 0 $offset]
        lappend boxes [list $x1 [expr {$y1 + $offset}] $x2 [expr {$y2 + $offset}]]
        dict for {net rect} [dict get $row tracks] {
            dict lappend terminals $net [lindex [MoveShapes [list $rect] 0 $offset] 0]
        }
        foreach name [dict keys [dict get $row centres]] {
            foreach centre [dict get $row centres $name] {
                lassign $centre x y
                dict lappend centres $name [list $x [expr {$y + $offset}]]
            }
        }
    }

    # Join the two rows of a quad with met1 straps at the right end
    if {[llength $rows] > 1} {
        set x [expr {[lindex $boxes 0 2] + 300 + 130}]
        set joined [dict create]
        foreach net [concat $sdTracks $gateTracks] {
            set rects [dict get $terminals $net]
            set ys {}
            set extended {}
            foreach rect $rects {
                lassign $rect layer x1 y1 x2 y2
                set yc [expr {($y1 + $y2) / 2}]
                lappend ys $yc
                set longer [list $layer $x1 $y1 [expr {$x + 160}] $y2]
                lappend extended $longer
                lappend shapes $longer
                lappend shapes [list via1 [expr {$x - 130}] [expr {$yc - 130}] [expr {$x + 130}] [expr {$yc + 130}]]
            }
            set strap [list metal1 [expr {$x - 130}] [expr {[::tcl::mathfunc::min {*}$ys] - 160}] \
                [expr {$x + 130}] [expr {[::tcl::mathfunc::max {*}$ys] + 160}]]
            lappend shapes $strap
            dict set joined $net [concat $extended [list $strap]]
            incr x $trackPitch
        }
        set terminals $joined
    }

    set layout [dict create shapes $shapes terminals $terminals \
        bbox [WrittenBox $shapes] devices [MosDevices $type $w $l {a b} $centres]]
    set result [Place $layout $origin]
    dict set result offsets [Offsets [dict get $result devices]]
    return $result
}

# ---------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------

# Build ring shapes around an inner clear box (nm)
# Contacts stop 0.2 um short of the inner corners so that the cut arrays
# of two sides never meet.
proc ladder::RingShapes {type inner width} {
    lassign $inner ix1 iy1 ix2 iy2
    set ox1 [expr {$ix1 - $width}]
    set oy1 [expr {$iy1 - $width}]
    set ox2 [expr {$ix2 + $width}]
    set oy2 [expr {$iy2 + $width}]
    if {$type eq "ptap"} {
        lassign {psubdiff psc} tap contact
    } else {
        lassign {nsubdiff nsc} tap contact
    }
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $oy1 $ix1 $oy2] [list $ix2 $oy1 $ox2 $oy2]]
    set shapes {}
    set rings {}
    foreach side $sides {
        foreach layer [list $tap locali metal1] {
            lappend shapes [list $layer {*}$side]
        }
        lappend rings [list metal1 {*}$side]
    }

    # Add contact strips along each side
    set half [expr {[Half $width]}]
    set gap 200
    foreach y [list [expr {$oy1 + $half}] [expr {$iy2 + $half}]] {
        foreach layer [list $contact mcon] {
            lappend shapes [list $layer [expr {$ix1 + $gap}] [expr {$y - 85}] [expr {$ix2 - $gap}] [expr {$y + 85}]]
        }
    }
    foreach x [list [expr {$ox1 + $half}] [expr {$ix2 + $half}]] {
        foreach layer [list $contact mcon] {
            lappend shapes [list $layer [expr {$x - 85}] [expr {$iy1 + $gap}] [expr {$x + 85}] [expr {$iy2 - $gap}]]
        }
    }

    # Cover the ring and its inside with n-well
    if {$type eq "ntap"} {
        lappend shapes [list nwell [expr {$ox1 - 180}] [expr {$oy1 - 180}] [expr {$ox2 + 180}] [expr {$oy2 + 180}]]
    }
    return [dict create shapes $shapes rings $rings bbox [WrittenBox $shapes]]
}

# Refuse a ring around devices of the other type
# Magic selects the paint of the edit cell inside the ring. An n-tap ring
# puts everything inside it in n-well, so any n-type device there is wrong.
# Under a p-tap ring, p-type devices must sit in an n-well of their own,
# which is judged by comparing the extent of all p-type device paint with
# that of its part under n-well.
proc ladder::CheckInside {caller type inner} {
    box values {*}[lmap value $inner {format %.3fum [expr {$value / 1000.0}]}]
    select clear
    if {$type eq "ntap"} {
        select area allnactivenontap
        set found [llength [lindex [what -list] 0]]
        select clear
        if {$found} {
            error "$caller: -type ntap would enclose n-type devices in the edit cell (NMOS takes a ptap ring)"
        }
        return
    }
    select area allpactivenontap
    if {[llength [lindex [what -list] 0]] == 0} {
        select clear
        return
    }
    set extent [select bbox]
    select intersection nwell
    set covered [expr {[llength [lindex [what -list] 0]] ? [select bbox] : ""}]
    select clear
    if {$covered ne $extent} {
        error "$caller: -type ptap would enclose p-type devices outside an n-well in the edit cell (PMOS takes an ntap ring)"
    }
}

proc ladder::guard_ring {args} {
    set caller ladder::guard_ring
    set options [Options $caller {type box width clearance} {type box} \
        {width 0.34 clearance 0.4} $args]
    set type [Choice $caller type [dict get $options type] {ptap ntap}]
    set box [dict get $options box]
    if {[llength $box] != 4
        || [catch {concat [Point $caller box [lrange $box 0 1]] [Point $caller box [lrange $box 2 3]]} corners]} {
        error "$caller: -box must be a list {x1 y1 x2 y2} in um on the 0.005 um grid (got $box)"
    }
    lassign $corners x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$caller: -box must have x2 > x1 and y2 > y1 (got $box)"
    }
    set width [Length $caller width [dict get $options width] 0.29]
    set clearance [dict get $options clearance]
    if {[string is double -strict $clearance] && $clearance < 0.3} {
        error "$caller: -clearance must be at least 0.3 um (got $clearance)"
    }
    set clearance [Length $caller clearance $clearance 0.3]
    set inner [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
        [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    if {[lindex $inner 2] - [lindex $inner 0] < 570 || [lindex $inner 3] - [lindex $inner 1] < 570} {
        error "$caller: -box with -clearance must leave at least 0.57 um inside the ring"
    }
    CheckTech $caller
    CheckInside $caller $type $inner

    set ring [RingShapes $type $inner $width]
    set layout [dict create shapes [dict get $ring shapes] bbox [dict get $ring bbox] \
        terminals [dict create ring [dict get $ring rings]] devices {}]
    set bbox [dict get $ring bbox]
    set result [Place $layout [lrange $bbox 0 1]]
    set clear {}
    foreach value $inner {
        lappend clear [Um $value]
    }
    dict set result inner $clear
    return $result
}

# ---------------------------------------------------------------
# Pseudo-resistor
# ---------------------------------------------------------------

# Draw a pseudo-resistor in its own n-well
# Rows run as a serpentine, so the end of one row sits under the start of
# the next. Series node 0 is terminal a and node 2N is b. Odd nodes are the
# shared middles of the back-to-back pairs and carry both gates.
proc ladder::pseudo_res {args} {
    variable gateToContact
    variable contactSize
    set caller ladder::pseudo_res
    set options [Options $caller {pairs w l rows origin ring_width clearance} {pairs} \
        {w 0.42 l 20 rows 1 origin {0 0} ring_width 0.34 clearance 0.4} $args]
    set pairs [Count $caller pairs [dict get $options pairs] 1]
    set w [Length $caller w [dict get $options w] 0.42]
    set l [GateLength $caller pfet [dict get $options l]]
    set rows [Count $caller rows [dict get $options rows] 1]
    set origin [Point $caller origin [dict get $options origin]]
    set ringWidth [Length $caller ring_width [dict get $options ring_width] 0.29]
    set clearance [Length $caller clearance [dict get $options clearance] 0.3]
    if {$pairs % $rows} {
        error "$caller: -rows $rows must divide -pairs $pairs"
    }
    CheckTech $caller

    set half [expr {$contactSize / 2}]
    set edge [expr {$half + $gateToContact}]
    set pitch [expr {$l + 2 * $gateToContact + $contactSize}]
    set perRow [expr {2 * $pairs / $rows}]
    set rowPitch [expr {$w + 900}]
    set right [expr {$perRow * $pitch}]
    set midNode $pairs
    set shapes {}
    set centres {}

    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$r * $rowPitch}]
        lappend shapes [list pdiff -$edge $y0 [expr {$right + $edge}] [expr {$y0 + $w}]]

        # Contact every diffusion
        for {set i 0} {$i <= $perRow} {incr i} {
            set node [expr {$r * $perRow + $i}]
            set x [expr {$r % 2 ? ($perRow - $i) * $pitch : $i * $pitch}]
            lappend shapes [list pdc [expr {$x - $half}] [expr {$y0 + 60}] [expr {$x + $half}] [expr {$y0 + $w - 60}]]
            set liBottom [expr {$node % 2 ? $y0 - 525 : $y0 - 20}]
            lappend shapes [list locali [expr {$x - $half}] $liBottom [expr {$x + $half}] [expr {$y0 + $w + 20}]]
            dict set nodeX $node $x
            dict set nodeRow $node $r
        }

        # Draw gates in series order
        for {set j 0} {$j < $perRow} {incr j} {
            set x1 [expr {($r % 2 ? $perRow - $j - 1 : $j) * $pitch + $edge}]
            set x2 [expr {$x1 + $l}]
            lappend shapes [list poly $x1 [expr {$y0 - 495}] $x2 [expr {$y0 + $w + 130}]]
            lappend shapes [list pfetlvt $x1 $y0 $x2 [expr {$y0 + $w}]]
            lappend centres [list [expr {$x1 + $l / 2.0}] [expr {$y0 + $w / 2.0}]]
            dict set gateSpan [expr {$r * $perRow + $j}] [list $x1 $x2]
        }

        # Tie both gates of each pair to their shared middle
        for {set i 1} {$i < $perRow} {incr i 2} {
            set node [expr {$r * $perRow + $i}]
            set x [dict get $nodeX $node]
            set spans [concat [dict get $gateSpan [expr {$node - 1}]] [dict get $gateSpan $node]]
            lappend shapes [list poly [::tcl::mathfunc::min {*}$spans] [expr {$y0 - 495}] \
                [::tcl::mathfunc::max {*}$spans] [expr {$y0 - 225}]]
            lappend shapes [list pc [expr {$x - $half}] [expr {$y0 - 445}] [expr {$x + $half}] [expr {$y0 - 275}]]
        }
    }

    # Join rows with met1 jumpers
    set straps [dict create]
    for {set r 0} {$r + 1 < $rows} {incr r} {
        set node [expr {($r + 1) * $perRow}]
        set x [dict get $nodeX $node]
        set y0 [expr {$r * $rowPitch}]
        set y1 [expr {($r + 1) * $rowPitch}]
        lappend shapes [list mcon [expr {$x - $half}] [expr {$y0 + 60}] [expr {$x + $half}] [expr {$y0 + $w - 60}]]
        lappend shapes [list mcon [expr {$x - $half}] [expr {$y1 + 60}] [expr {$x + $half}] [expr {$y1 + $w - 60}]]
        lappend shapes [list metal1 [expr {$x - 130}] $y0 [expr {$x + 130}] [expr {$y1 + $w}]]
        dict set straps $node [list $x [expr {$y0 + $w + 300}] [expr {$y0 + $w + 600}]]
    }

    # Bring a out below the first row and b above the last
    set pads [dict create]
    foreach {name node direction} [list a 0 -1 b [expr {2 * $pairs}] 1] {
        set x [dict get $nodeX $node]
        set y0 [expr {[dict get $nodeRow $node] * $rowPitch}]
        set yc [expr {$direction < 0 ? $y0 - 900 : $y0 + $w + 600}]
        lappend shapes [list mcon [expr {$x - $half}] [expr {$y0 + 60}] [expr {$x + $half}] [expr {$y0 + $w - 60}]]
        lappend shapes [list metal1 [expr {$x - 130}] [::tcl::mathfunc::min $y0 [expr {$yc - 160}]] \
            [expr {$x + 130}] [::tcl::mathfunc::max [expr {$y0 + $w}] [expr {$yc + 160}]]]
        lappend shapes [list via1 [expr {$x - 130}] [expr {$yc - 130}] [expr {$x + 130}] [expr {$yc + 130}]]
        set pad [list metal2 [expr {$x - 300}] [expr {$yc - 300}] [expr {$x + 300}] [expr {$yc + 300}]]
        lappend shapes $pad
        dict set pads $name [list $pad]
    }

    # Find the ring inner edge
    set core [ShapesBox $shapes]
    lassign $core cx1 cy1 cx2 cy2
    set ix1 [expr {$cx1 - $clearance}]
    set iy1 [expr {$cy1 - $clearance}]
    set ix2 [expr {$cx2 + $clearance}]
    set iy2 [expr {$cy2 + $clearance}]

    # Strap the middle node to the ring
    set x [dict get $nodeX $midNode]
    if {[dict exists $straps $midNode]} {
        # Run met1 from a middle jumper to the nearer side
        lassign [dict get $straps $midNode] x ys1 ys2
        if {$x == 0} {
            set strap [list metal1 $ix1 $ys1 $x $ys2]
        } else {
            set strap [list metal1 $x $ys1 $ix2 $ys2]
        }
        lappend shapes $strap
    } else {
        # Climb on met1 from a middle inside a row to the top side
        # The inside of the stack carries met1 only at the row ends, so the
        # strap leaves met2 free for wires that cross the stack.
        set y0 [expr {[dict get $nodeRow $midNode] * $rowPitch}]
        set ytop [expr {$iy2 + [Half $ringWidth]}]
        lappend shapes [list mcon [expr {$x - $half}] [expr {$y0 + 60}] [expr {$x + $half}] [expr {$y0 + $w - 60}]]
        set strap [list metal1 [expr {$x - 130}] $y0 [expr {$x + 130}] $ytop]
        lappend shapes $strap
    }

    variable model
    set devices {}
    set index 1
    foreach centre $centres {
        lappend devices [dict create name p$index type [dict get $model pfet] \
            w $w l $l fingers 1 centres [list $centre]]
        incr index
    }

    # Paint the rows, then the ring with its n-well
    set outer [expr {$ringWidth + 180}]
    lassign $origin ox oy
    set dx [expr {$ox - $ix1 + $outer}]
    set dy [expr {$oy - $iy1 + $outer}]
    PaintShapes $shapes $dx $dy
    set coreUm {}
    foreach value $core offset [list $dx $dy $dx $dy] {
        lappend coreUm [Um [expr {$value + $offset}]]
    }
    set ring [guard_ring -type ntap -box $coreUm -width [Um $ringWidth] -clearance [Um $clearance]]

    set layout [dict create bbox $core devices $devices \
        terminals [dict create a [dict get $pads a] b [dict get $pads b] mid [list $strap]]]
    set result [Report $layout $dx $dy]
    dict set result bbox [dict get $ring bbox]
    dict set result terminals mid [concat [dict get $ring terminals ring] [dict get $result terminals mid]]
    dict set result rows $rows
    return $result
}

# ---------------------------------------------------------------
# MiM capacitor array
# ---------------------------------------------------------------

# Set a unit of the grid and its partner reflected through the centre
proc ladder::SetPair {gridVar r c first second} {
    upvar 1 $gridVar grid
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    lset grid $r $c $first
    lset grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}] $second
}

# List the free units of the first half in snake order
# The first half holds the units before the centre in row order, so that
# each of them has its partner in the second half.
proc ladder::FreeSlots {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set half [expr {$rows * $columns / 2}]
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set k 0} {$k < $columns} {incr k} {
            set c [expr {$r % 2 ? $columns - 1 - $k : $k}]
            if {$r * $columns + $c < $half && [lindex $grid $r $c] eq ""} {
                lappend slots [list $r $c]
            }
        }
    }
    return $slots
}

# Find three free units around the centre whose offsets add up to zero,
# with their three reflections free too, and return their offsets
proc ladder::Triangle {grid px py} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set hr [expr {($rows - 1) / 2}]
    set hc [expr {($columns - 1) / 2}]
    set near {}
    for {set dr -2} {$dr <= 2} {incr dr} {
        for {set dc -2} {$dc <= 2} {incr dc} {
            if {($dr == 0 && $dc == 0) || abs($dr) > $hr || abs($dc) > $hc} continue
            lappend near [list $dr $dc]
        }
    }
    set best ""
    set bestCost 0
    foreach u $near {
        foreach v $near {
            lassign $u ur uc
            lassign $v vr vc
            set w [list [expr {-$ur - $vr}] [expr {-$uc - $vc}]]
            lassign $w wr wc
            if {abs($wr) > $hr || abs($wc) > $hc || ($wr == 0 && $wc == 0)} continue
            if {$u eq $v || $u eq $w || $v eq $w} continue
            set free 1
            set cost 0.0
            foreach offset [list $u $v $w] {
                lassign $offset dr dc
                foreach sign {1 -1} {
                    if {[lindex $grid [expr {$hr + $sign * $dr}] [expr {$hc + $sign * $dc}]] ne ""} {
                        set free 0
                    }
                }
                set cost [expr {$cost + ($dr * $py) ** 2 + ($dc * $px) ** 2}]
            }
            if {$free && ($best eq "" || $cost < $bestCost - 1e-6)} {
                set best [list $u $v $w]
                set bestCost $cost
            }
        }
    }
    return $best
}

# Find the free unit of the first half nearest the array centre
proc ladder::NearestSlot {grid px py} {
    set cr [expr {([llength $grid] - 1) / 2.0}]
    set cc [expr {([llength [lindex $grid 0]] - 1) / 2.0}]
    set nearest ""
    foreach slot [FreeSlots $grid] {
        lassign $slot r c
        set cost [expr {(($r - $cr) * $py) ** 2 + (($c - $cc) * $px) ** 2}]
        if {$nearest eq "" || $cost < $nearestCost - 1e-6} {
            set nearest $slot
            set nearestCost $cost
        }
    }
    return $nearest
}

# Place names on a grid of rows and columns, with dummy for the pads
# Names are placed in pairs reflected through the array centre, so the
# centroid of an even count is on the centre. Odd counts are handled
# first. One takes the centre unit (dummy does when the pad count is odd),
# and the others are taken in pairs of two names. In a grid of three or
# more rows with a centre unit, such a pair is placed as a triangle of
# three units around the centre and its reflection, so both centroids stay
# on the centre. Otherwise the pair is placed on the two reflected units
# nearest the centre, which moves both centroids off it. Pads then take
# the corners and the remaining pairs are interleaved in snake order.
proc ladder::CapGrid {units rows columns px py} {
    set total 0
    dict for {name count} $units {incr total $count}
    set cells [expr {$rows * $columns}]
    set remaining $units
    if {$cells > $total} {
        dict set remaining dummy [expr {$cells - $total}]
    }
    set grid [lrepeat $rows [lrepeat $columns ""]]

    # Give the centre to an odd count
    set odd {}
    dict for {name count} $remaining {
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {$cells % 2} {
        set centre [lindex $odd 0]
        if {"dummy" in $odd} {
            set centre dummy
        }
        lset grid [expr {$rows / 2}] [expr {$columns / 2}] $centre
        dict incr remaining $centre -1
        set odd [lsearch -all -inline -not -exact $odd $centre]
    }

    # Place the pairs of odd counts, reflected pairs first
    set triangles {}
    set reflected {}
    foreach {first second} $odd {
        if {$rows >= 3 && $cells % 2
            && [dict get $remaining $first] >= 3 && [dict get $remaining $second] >= 3} {
            lappend triangles $first $second
        } else {
            lappend reflected $first $second
        }
    }
    foreach {first second} $reflected {
        SetPair grid {*}[NearestSlot $grid $px $py] $first $second
        dict incr remaining $first -1
        dict incr remaining $second -1
    }
    foreach {first second} $triangles {
        set triangle [Triangle $grid $px $py]
        if {$triangle eq ""} {
            SetPair grid {*}[NearestSlot $grid $px $py] $first $second
            dict incr remaining $first -1
            dict incr remaining $second -1
            continue
        }
        foreach offset $triangle {
            lassign $offset dr dc
            SetPair grid [expr {$rows / 2 + $dr}] [expr {$columns / 2 + $dc}] $first $second
        }
        dict incr remaining $first -3
        dict incr remaining $second -3
    }

    # Put the pads in the corners
    if {[dict exists $remaining dummy]} {
        set slots [FreeSlots $grid]
        for {set k 0} {$k < [dict get $remaining dummy] / 2} {incr k} {
            SetPair grid {*}[lindex $slots $k] dummy dummy
        }
        dict unset remaining dummy
    }

    # Interleave the same-name pairs over the rest of the first half
    set names [dict keys $remaining]
    set counts [lmap name $names {expr {[dict get $remaining $name] / 2}}]
    foreach slot [FreeSlots $grid] name [Spread $names $counts] {
        SetPair grid {*}$slot $name $name
    }
    return $grid
}

# Draw a common-centroid MiM capacitor array
# Every unit has a mimcap square, a met3 bottom plate with a tab that
# reaches down across the met2 tracks of its row channel (one track per
# name), a via2 onto its own track and met4 over the mimcap contact. All
# tabs are drawn alike, so every unit sees the same tracks underneath.
#
# The unit pitch, measured by the cap-pitch test on extracted device
# positions, is w + 1.5 um in x. In y it is w + 1.78 um for one track and
# grows by 0.46 um for each further track (w + 2.24 um for two). There is
# a track for each name, and one more for dummy when the grid has pads.
proc ladder::cap_array {args} {
    set caller ladder::cap_array
    set options [Options $caller {units w rows dummy_ring origin} {units w} \
        {rows "" dummy_ring 0 origin {0 0}} $args]
    set units [NameCounts $caller units [dict get $options units]]
    set w [Length $caller w [dict get $options w] 2 30]
    set ring [Choice $caller dummy_ring [dict get $options dummy_ring] {0 1}]
    set origin [Point $caller origin [dict get $options origin]]

    # Choose rows and columns
    set total 0
    dict for {name count} $units {incr total $count}
    set rows [dict get $options rows]
    if {$rows eq ""} {
        set rows 1
        for {set r 1} {$r * $r <= $total} {incr r} {
            if {$total % $r == 0} {set rows $r}
        }
    } else {
        set rows [Count $caller rows $rows 1]
        if {$rows > $total} {
            error "$caller: -rows $rows is more than the $total units"
        }
    }
    set columns [expr {($total + $rows - 1) / $rows}]
    set pads [expr {$rows * $columns - $total}]

    set names [dict keys $units]
    set trackNames $names
    if {$pads} {
        lappend trackNames dummy
    }
    set trackCount [llength $trackNames]

    # Set the pitch from the 1.34 um rule for met3 near an unrelated mimcap
    set gapX 1500
    set gapY [expr {1780 + 460 * ($trackCount - 1)}]
    set px [expr {$w + $gapX}]
    set py [expr {$w + $gapY}]
    set tabBottom [expr {-440 - 460 * ($trackCount - 1)}]
    set halfW [Half $w]
    set strap [::tcl::mathfunc::min 1000 [expr {$w - 390}]]
    set strap [expr {($strap / 10) * 10}]
    set spineX1 [expr {($columns - 1) * $px + $w + 350}]
    set spineX2 [expr {$spineX1 + 800}]
    set grid [CapGrid $units $rows $columns $px $py]

    # Refuse a grid with a row of pads only
    # The pad count alone does not decide it, because the odd names can take
    # units of the outer rows before the pads are placed in the corners.
    foreach row $grid {
        if {[lsearch -exact -not $row dummy] < 0} {
            error "$caller: -rows $rows would leave a row of pads only ($pads pads in $columns columns)"
        }
    }
    CheckTech $caller

    set shapes {}
    set trackYs [dict create]
    set centres [dict create]
    set padCentres {}
    set top 0
    for {set r 0} {$r < $rows} {incr r} {
        set Y [expr {$r * $py}]
        for {set c 0} {$c < $columns} {incr c} {
            set X [expr {$c * $px}]
            set name [lindex $grid $r $c]
            set k [lsearch $trackNames $name]
            set cx [expr {$X + $halfW}]
            lappend shapes [list metal3 [expr {$X - 150}] [expr {$Y - 150}] [expr {$X + $w + 150}] [expr {$Y + $w + 150}]]
            lappend shapes [list metal3 [expr {$cx - 300}] [expr {$Y + $tabBottom}] [expr {$cx + 300}] [expr {$Y - 150}]]
            lappend shapes [list mimcap $X $Y [expr {$X + $w}] [expr {$Y + $w}]]
            lappend shapes [list mimcc [expr {$X + 200}] [expr {$Y + 200}] [expr {$X + $w - 200}] [expr {$Y + $w - 200}]]
            lappend shapes [list metal4 [expr {$X + 195}] [expr {$Y + 195}] [expr {$X + $w - 195}] [expr {$Y + $w - 195}]]
            set yv [expr {$Y - 260 - 460 * $k}]
            lappend shapes [list via2 [expr {$cx - 140}] [expr {$yv - 140}] [expr {$cx + 140}] [expr {$yv + 140}]]
            set centre [list [expr {$X + $w / 2.0}] [expr {$Y + $w / 2.0}]]
            if {$name ne "dummy"} {
                dict lappend centres $name $centre
                continue
            }

            # Tie the top plate of a pad down to its tab
            lappend shapes [list via3 [expr {$cx - 160}] [expr {$Y - 420}] [expr {$cx + 160}] [expr {$Y - 100}]]
            lappend shapes [list metal4 [expr {$X + 195}] [expr {$Y - 425}] [expr {$X + $w - 195}] [expr {$Y + 195}]]
            lappend padCentres $centre
        }

        # Strap each run of units between pads to the spine
        # A run that stops short of the last column climbs in the gap after
        # it to a met4 bypass over the row, which reaches the spine above the
        # pads. The bypass lies below the pad ties of the next row.
        set yc [expr {$Y + $halfW}]
        set runs {}
        set run {}
        for {set c 0} {$c <= $columns} {incr c} {
            if {$c < $columns && [lindex $grid $r $c] ne "dummy"} {
                lappend run $c
            } elseif {$run ne ""} {
                lappend runs $run
                set run {}
            }
        }
        foreach run $runs {
            set x1 [expr {[lindex $run 0] * $px + 195}]
            set last [lindex $run end]
            if {$last == $columns - 1} {
                lappend shapes [list metal4 $x1 [expr {$yc - $strap / 2}] $spineX2 [expr {$yc + $strap / 2}]]
                set top [::tcl::mathfunc::max $top [expr {$yc + $strap / 2}]]
                continue
            }
            set jx1 [expr {$last * $px + $w + 450}]
            set jx2 [expr {$jx1 + 600}]
            set by1 [expr {$Y + $w + 405}]
            set by2 [expr {$by1 + 600}]
            lappend shapes [list metal4 $x1 [expr {$yc - $strap / 2}] $jx2 [expr {$yc + $strap / 2}]]
            lappend shapes [list metal4 $jx1 [expr {$yc - $strap / 2}] $jx2 $by2]
            lappend shapes [list metal4 $jx1 $by1 $spineX2 $by2]
            set top [::tcl::mathfunc::max $top $by2]
        }

        # Record the tracks of this row channel
        for {set k 0} {$k < $trackCount} {incr k} {
            dict lappend trackYs [lindex $trackNames $k] [expr {$Y - 260 - 460 * $k}]
        }
    }

    # Draw the dummy ring
    # One met3 ring lies under all dummy mimcaps, and every dummy top plate
    # is tied down to it through via3 on the outer side.
    set dummyCentres {}
    set dummyPad {}
    set left -150
    set bottom [expr {$tabBottom}]
    if {$ring} {
        set X1 [expr {-$px}]
        set Y1 [expr {-$py}]
        set X2 [expr {$columns * $px}]
        set Y2 [expr {$rows * $py}]
        lappend shapes [list metal3 [expr {$X1 - 500}] [expr {$Y1 - 500}] [expr {$X2 + $w + 500}] [expr {$Y1 + $w + 150}]]
        lappend shapes [list metal3 [expr {$X1 - 500}] [expr {$Y2 - 150}] [expr {$X2 + $w + 500}] [expr {$Y2 + $w + 500}]]
        lappend shapes [list metal3 [expr {$X1 - 500}] [expr {$Y1 - 500}] [expr {$X1 + $w + 150}] [expr {$Y2 + $w + 500}]]
        lappend shapes [list metal3 [expr {$X2 - 150}] [expr {$Y1 - 500}] [expr {$X2 + $w + 500}] [expr {$Y2 + $w + 500}]]
        for {set r -1} {$r <= $rows} {incr r} {
            for {set c -1} {$c <= $columns} {incr c} {
                if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} continue
                set X [expr {$c * $px}]
                set Y [expr {$r * $py}]
                set cx [expr {$X + $halfW}]
                set cy [expr {$Y + $halfW}]
                lappend shapes [list mimcap $X $Y [expr {$X + $w}] [expr {$Y + $w}]]
                lappend shapes [list mimcc [expr {$X + 200}] [expr {$Y + 200}] [expr {$X + $w - 200}] [expr {$Y + $w - 200}]]
                lappend shapes [list metal4 [expr {$X + 195}] [expr {$Y + 195}] [expr {$X + $w - 195}] [expr {$Y + $w - 195}]]
                if {$r < 0} {
                    lappend shapes [list via3 [expr {$cx - 160}] [expr {$Y - 420}] [expr {$cx + 160}] [expr {$Y - 100}]]
                    lappend shapes [list metal4 [expr {$X + 195}] [expr {$Y - 425}] [expr {$X + $w - 195}] [expr {$Y + 195}]]
                } elseif {$r >= $rows} {
                    lappend shapes [list via3 [expr {$cx - 160}] [expr {$Y + $w + 100}] [expr {$cx + 160}] [expr {$Y + $w + 420}]]
                    lappend shapes [list metal4 [expr {$X + 195}] [expr {$Y + $w - 195}] [expr {$X + $w - 195}] [expr {$Y + $w + 425}]]
                } elseif {$c < 0} {
                    lappend shapes [list via3 [expr {$X - 420}] [expr {$cy - 160}] [expr {$X - 100}] [expr {$cy + 160}]]
                    lappend shapes [list metal4 [expr {$X - 425}] [expr {$Y + 195}] [expr {$X + 195}] [expr {$Y + $w - 195}]]
                } else {
                    lappend shapes [list via3 [expr {$X + $w + 100}] [expr {$cy - 160}] [expr {$X + $w + 420}] [expr {$cy + 160}]]
                    lappend shapes [list metal4 [expr {$X + $w - 195}] [expr {$Y + 195}] [expr {$X + $w + 425}] [expr {$Y + $w - 195}]]
                }
                lappend dummyCentres [list [expr {$X + $w / 2.0}] [expr {$Y + $w / 2.0}]]
            }
        }

        # Bring the dummy net down to met2 at the bottom-left corner
        lappend shapes [list via2 [expr {$X1 - 400}] [expr {$Y1 - 440}] [expr {$X1 - 120}] [expr {$Y1 - 160}]]
        set dummyPad [list metal2 [expr {$X1 - 700}] [expr {$Y1 - 1000}] [expr {$X1 - 100}] [expr {$Y1 - 115}]]
        lappend shapes $dummyPad
        set left [expr {$X1 - 500}]
        set bottom [expr {$Y1 - 500}]
    }

    # Run the top plate spine down to a pad below the array
    set padTop [::tcl::mathfunc::min [expr {$bottom - 400}] [expr {$ring ? -$py - 1340 : -1340}]]
    set padTop [::tcl::mathfunc::min $padTop [expr {$tabBottom - 400}]]
    set scx [expr {($spineX1 + $spineX2) / 2}]
    set padBox [list [expr {$scx - 500}] [expr {$padTop - 1000}] [expr {$scx + 500}] $padTop]
    lappend shapes [list metal4 $spineX1 [lindex $padBox 1] $spineX2 $top]
    foreach layer {metal4 metal3 metal2} {
        lappend shapes [list $layer {*}$padBox]
    }
    set pcy [expr {$padTop - 500}]
    lappend shapes [list via3 [expr {$scx - 160}] [expr {$pcy - 160}] [expr {$scx + 160}] [expr {$pcy + 160}]]
    lappend shapes [list via2 [expr {$scx - 140}] [expr {$pcy - 140}] [expr {$scx + 140}] [expr {$pcy + 140}]]

    # Join bottom plate tracks with met1 buses on the left
    # With both pads and the dummy ring, the dummy bus runs down to a met2
    # strap from the ring's pad, so the two form one dummy net.
    set trackRight [expr {($columns - 1) * $px + $w}]
    set terminals [dict create top [list [list metal4 {*}$padBox] [list metal2 {*}$padBox]]]
    set k 0
    foreach name $trackNames {
        set xb [expr {$left - 500 - 500 * $k}]
        set ys [dict get $trackYs $name]
        set tracks {}
        foreach y $ys {
            set track [list metal2 [expr {$xb - 160}] [expr {$y - 150}] $trackRight [expr {$y + 150}]]
            lappend shapes $track
            lappend tracks $track
            lappend shapes [list via1 [expr {$xb - 130}] [expr {$y - 130}] [expr {$xb + 130}] [expr {$y + 130}]]
        }
        set busBottom [expr {[::tcl::mathfunc::min {*}$ys] - 160}]
        if {$name eq "dummy" && $ring} {
            set busBottom [expr {$Y1 - 1000}]
            lappend shapes [list metal2 [expr {$xb - 160}] $busBottom [expr {$X1 - 100}] [expr {$busBottom + 400}]]
            lappend shapes [list via1 [expr {$xb - 130}] [expr {$busBottom + 70}] [expr {$xb + 130}] [expr {$busBottom + 330}]]
        }
        set bus [list metal1 [expr {$xb - 130}] $busBottom \
            [expr {$xb + 130}] [expr {[::tcl::mathfunc::max {*}$ys] + 160}]]
        lappend shapes $bus
        if {$name eq "dummy"} {
            dict set terminals dummy [concat [list $bus] $tracks]
        } else {
            dict set terminals bottom.$name [concat [list $bus] $tracks]
        }
        incr k
    }
    if {$ring} {
        dict lappend terminals dummy $dummyPad
    }

    variable model
    set devices {}
    foreach name $names {
        lappend devices [dict create name $name type [dict get $model cap] w $w l $w \
            fingers [llength [dict get $centres $name]] centres [dict get $centres $name]]
    }
    set dummyCentres [concat $dummyCentres $padCentres]
    if {[llength $dummyCentres]} {
        lappend devices [dict create name dummy type [dict get $model cap] w $w l $w \
            fingers [llength $dummyCentres] centres $dummyCentres]
    }
    set layout [dict create shapes $shapes terminals $terminals bbox [WrittenBox $shapes] \
        devices $devices pitch [list [Um $px] [Um $py]] grid $grid]
    set result [Place $layout $origin]
    dict set result offsets [Offsets [dict get $result devices]]
    return $result
}
