# mi_ota layout

package require json

set cellDir [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $cellDir]]
set buildDir [file join $repo build mi_ota]
source [file join $repo layout primitives primitives.tcl]

# ---------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------

namespace eval ota {
    # Every metal shape that routing must keep apart, as {net layer x1 y1 x2 y2}
    variable shapes {}
}

proc ota::progress {text} {
    puts "mi_ota: $text"
    flush stdout
}

proc ota::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota::paintBox {layer x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3fum [snap $value]]
    }
    box values {*}$values
    paint $layer
}

# Paint a metal rectangle and record it for the track search
proc ota::wire {net layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    paintBox [dict get {met1 metal1 met2 metal2} $layer] $x1 $y1 $x2 $y2
    lappend ::ota::shapes [list $net $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Record the shapes of a primitive terminal under a net
proc ota::keep {net rects} {
    foreach rect $rects {
        lappend ::ota::shapes [list $net {*}$rect]
    }
}

proc ota::hwire {net y x1 x2} {
    wire $net met2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc ota::vwire {net x y1 y2} {
    wire $net met1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Drop a via1 with met1 and met2 around it
proc ota::via1 {net x y} {
    wire $net met1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    wire $net met2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    paintBox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ota::centreX {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc ota::centreY {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Run met2 from a met2 rectangle to a riser at x and end in a via1
proc ota::reach {net rect x {y ""}} {
    lassign $rect layer x1 y1 x2 y2
    if {$y eq ""} {set y [centreY $rect]}
    if {$x > $x2} {
        hwire $net $y $x1 [expr {$x + 0.16}]
    } else {
        hwire $net $y [expr {$x - 0.16}] $x2
    }
    via1 $net $x $y
    return $y
}

# Draw a met1 riser through a list of y values
proc ota::riser {net x ys} {
    set low [::tcl::mathfunc::min {*}$ys]
    set high [::tcl::mathfunc::max {*}$ys]
    vwire $net $x [expr {$low - 0.16}] [expr {$high + 0.16}]
    return [list met1 [expr {$x - 0.13}] [expr {$low - 0.16}] [expr {$x + 0.13}] [expr {$high + 0.16}]]
}

# Reach every rectangle from a riser at x and draw the riser through them all
proc ota::trunk {net x rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [reach $net $rect $x]
    }
    return [riser $net $x $ys]
}

proc ota::terminal {result name} {
    return [dict get $result terminals $name]
}

proc ota::firstOf {result name} {
    return [lindex [dict get $result terminals $name] 0]
}

proc ota::width {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc ota::height {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Find the bottom edge of the lowest units of a capacitor array
proc ota::unitBottom {result side} {
    set ys {}
    foreach entry [dict get $result devices] {
        foreach centre [dict get $entry centres] {
            lappend ys [lindex $centre 1]
        }
    }
    return [expr {[::tcl::mathfunc::min {*}$ys] - $side / 2.0}]
}

# Find the lowest y from low up to high where met2 fits from x1 to x2 clear of all other met2
proc ota::freeY {net x1 x2 low high} {
    set a1 [expr {$x1 - 0.16 - 0.14}]
    set a2 [expr {$x2 + 0.16 + 0.14}]
    for {set y $low} {$y <= $high} {set y [expr {$y + 0.05}]} {
        set b1 [expr {$y - 0.15 - 0.14}]
        set b2 [expr {$y + 0.15 + 0.14}]
        set clear 1
        foreach shape $::ota::shapes {
            lassign $shape other layer c1 d1 c2 d2
            if {$layer ne "met2"} continue
            if {$c1 < $a2 && $a1 < $c2 && $d1 < $b2 && $b1 < $d2} {
                set clear 0
                break
            }
        }
        if {$clear} {return [snap $y]}
    }
    error "no free met2 track for $net between y $low and $high"
}

# List the y spans of the met2 rectangles of some terminals, shifted by dy
proc ota::spans {result names dy} {
    set spans {}
    foreach name $names {
        foreach rect [dict get $result terminals $name] {
            lassign $rect layer x1 y1 x2 y2
            if {$layer eq "met2"} {
                lappend spans [list [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
            }
        }
    }
    return $spans
}

# Tell whether two lists of y spans keep the met2 spacing
proc ota::apart {first second} {
    foreach a $first {
        foreach b $second {
            if {[lindex $a 0] < [lindex $b 1] + 0.14 && [lindex $b 0] < [lindex $a 1] + 0.14} {
                return 0
            }
        }
    }
    return 1
}

# Draw a primitive in a scratch cell to learn its size
proc ota::measure {command args} {
    cellname create mi_ota_scratch
    load mi_ota_scratch
    select top cell
    edit
    set result [$command {*}$args -origin {0 0}]
    load mi_ota
    select top cell
    edit
    cellname delete mi_ota_scratch
    return $result
}

# Find the met1 contacts at the bottom and top of a placed kit resistor
# Magic selects no paint inside a subcell from the parent, so the contacts
# are read in the resistor's own cell and moved to where it was placed.
proc ota::segmentContacts {instance} {
    select cell $instance
    lassign [select bbox] px1 py1 px2 py2
    set child [instance list celldef $instance]
    load $child
    select top cell
    lassign [select bbox] cx1 cy1 cx2 cy2
    set dx [expr {($px1 - $cx1) / 200.0}]
    set dy [expr {($py1 - $cy1) / 200.0}]
    set middle [expr {($cy1 + $cy2) / 400.0}]
    set contacts {}
    foreach {low high} [list [expr {$cy1 / 200.0}] $middle $middle [expr {$cy2 / 200.0}]] {
        box values {*}[lmap value [list [expr {$cx1 / 200.0}] $low [expr {$cx2 / 200.0}] $high] {
            format %.3fum $value
        }]
        select area metal1
        if {[lindex [what -list] 0] eq ""} {
            error "no met1 contact in $child between y [format %.3f $low] and [format %.3f $high] um"
        }
        lassign [select bbox] x1 y1 x2 y2
        select clear
        lappend contacts [list met1 [expr {$x1 / 200.0 + $dx}] [expr {$y1 / 200.0 + $dy}] \
            [expr {$x2 / 200.0 + $dx}] [expr {$y2 / 200.0 + $dy}]]
    }
    load mi_ota
    select top cell
    edit
    return $contacts
}

# Read an entry of the sizing and check the nets that the floorplan routes
proc ota::entry {design group name nets} {
    set entry [dict get $design $group $name]
    dict for {key net} $nets {
        if {[dict get $entry $key] ne $net} {
            error "$group $name has $key on [dict get $entry $key], but the floorplan routes it to $net"
        }
    }
    return $entry
}

proc ota::same {first second keys} {
    foreach key $keys {
        if {[dict get $first $key] != [dict get $second $key]} {
            return 0
        }
    }
    return 1
}

proc ota::portLabel {name rect} {
    lassign $rect layer x1 y1 x2 y2
    paintBox [dict get {met1 metal1 met2 metal2} $layer] $x1 $y1 $x2 $y2
    label $name c [dict get {met1 metal1 met2 metal2} $layer]
    port make
}

# ---------------------------------------------------------------
# Cell
# ---------------------------------------------------------------

proc ota::build {} {
    global buildDir

    # Read the sizing
    set path [file join $buildDir mi_ota.json]
    set file [open $path]
    set design [json::json2dict [read $file]]
    close $file
    progress "read $path"

    set mb [entry $design devices mb {d ibias g ibias s vss b vss}]
    set mt [entry $design devices mt {d tail g ibias s vss b vss}]
    set m6 [entry $design devices m6 {d out g ng s vss b vss}]
    set m1 [entry $design devices m1 {d n1 g gp s tail b vss}]
    set m2 [entry $design devices m2 {d nd g gn s tail b vss}]
    set m3 [entry $design devices m3 {d n1 g nd s vdd b vdd}]
    set m4 [entry $design devices m4 {d nd g nd s vdd b vdd}]
    set m5 [entry $design devices m5 {d out g n1 s vdd b vdd}]
    foreach {first second} [list $mb $mt $m1 $m2 $m4 $m3] {
        if {![same $first $second {w l}]} {
            error "devices that share a row must have the same w and l"
        }
    }
    if {[dict get $m1 m] != [dict get $m2 m]} {
        error "m1 and m2 must have the same finger count"
    }
    set stacks [dict create]
    foreach {name a b} {rp1 inp1 gp rp2 inp2 gp rn1 inn1 gn rn2 inn2 gn rab ibias ng} {
        dict set stacks $name [entry $design stacks $name [list a $a b $b]]
    }
    foreach name {rp2 rn1 rn2} {
        if {![same [dict get $stacks rp1] [dict get $stacks $name] {pairs w l}]} {
            error "the input stacks must all have the same size"
        }
    }
    set caps [dict create]
    foreach {name top bottom} {cp1 gp inp1 cp2 gp inp2 cn1 gn inn1 cn2 gn inn2 cc nz out cac n1 ng} {
        dict set caps $name [entry $design capacitors $name [list top $top bottom $bottom]]
    }
    foreach name {cp2 cn1 cn2} {
        if {![same [dict get $caps cp1] [dict get $caps $name] {side m}]} {
            error "the input capacitors must all have the same side and unit count"
        }
    }
    foreach name {cc cac} {
        if {[dict get $caps $name m] != 1} {
            error "capacitor $name must be a single unit"
        }
    }
    set rz [entry $design resistors rz {a n1 b nz sub vss}]

    # Measure the blocks
    set stack [dict get $stacks rp1]
    set stackArgs [list -pairs [dict get $stack pairs] -rows [dict get $stack pairs] \
        -w [dict get $stack w] -l [dict get $stack l]]
    set rab [dict get $stacks rab]
    set rabArgs [list -pairs [dict get $rab pairs] -rows [dict get $rab pairs] \
        -w [dict get $rab w] -l [dict get $rab l]]
    set stackSize [measure ladder::pseudo_res {*}$stackArgs]
    set stackBox [dict get $stackSize bbox]
    set rabSize [measure ladder::pseudo_res {*}$rabArgs]
    set rabBox [dict get $rabSize bbox]
    set stackW [width $stackBox]
    set stackH [height $stackBox]
    set rabW [width $rabBox]
    set rabH [height $rabBox]

    set unitCount [dict get $caps cp1 m]
    set side [dict get $caps cp1 side]
    set cpSize [measure ladder::cap_array -units [list cp1 $unitCount cp2 $unitCount] -w $side]
    set ccSize [measure ladder::cap_array -units {cc 1} -w [dict get $caps cc side]]
    set cacSize [measure ladder::cap_array -units {cac 1} -w [dict get $caps cac side]]

    set rowOptions [dict create \
        n1 [list ladder::mirror -type nfet -w [dict get $mb w] -l [dict get $mb l] \
            -devices [list mb [dict get $mb m] mt [dict get $mt m]]] \
        n2 [list ladder::cc_pair -type nfet -w [dict get $m1 w] -l [dict get $m1 l] \
            -fingers [dict get $m1 m] -pattern abba] \
        n3 [list ladder::mirror -type nfet -w [dict get $m6 w] -l [dict get $m6 l] \
            -devices [list m6 [dict get $m6 m]]] \
        p1 [list ladder::mirror -type pfet -w [dict get $m4 w] -l [dict get $m4 l] \
            -devices [list m4 [dict get $m4 m] m3 [dict get $m3 m]]] \
        p2 [list ladder::mirror -type pfet -w [dict get $m5 w] -l [dict get $m5 l] \
            -devices [list m5 [dict get $m5 m]]]]
    set rowSizes [dict create]
    set rowBoxes [dict create]
    dict for {name options} $rowOptions {
        dict set rowSizes $name [measure {*}$options]
        dict set rowBoxes $name [dict get $rowSizes $name bbox]
    }
    progress "measured the blocks, stack [format %.3f $stackW] x [format %.3f $stackH] um"

    # Set the columns
    # The left column holds rp2 under rp1, the right column rn2 under rn1
    # with rab below. The gap between them carries the risers n1, ng and gn
    # and the two bottom-plate buses of the cn array.
    set ringGap 1.27
    set pitch 0.46
    set ringMargin 0.74
    set xLeft 0.0

    # Keep the cp and cn buses just outside the ring of their column
    # A cac wider than the room beside cp overhangs the column gap, which
    # then widens to keep the cn array 1.2 um away.
    set busRight [lindex [firstOf $cpSize bottom.cp1] 3]
    set cpX [snap [expr {$xLeft + 0.18 - 0.14 - $busRight}]]
    set cgW [width [dict get $cpSize bbox]]
    set cacX [snap [expr {$cpX + $cgW + 1.2}]]
    set cacW [width [dict get $cacSize bbox]]
    set xRight [snap [expr {max($xLeft + $stackW - 0.18 + 0.14 + 0.13 + 2.02,
        $cacX + $cacW + 1.2 - 0.18 + 0.14 + $busRight)}]]
    set cnX [snap [expr {$xRight + 0.18 - 0.14 - $busRight}]]
    set ccX [snap [expr {$cnX + $cgW + 1.2}]]
    foreach {name x x1} [list cac $cacX $xLeft cc $ccX $xRight] {
        if {$x < $x1 + 1.5 || $x > $x1 + $stackW - 1.65} {
            error "the bottom-plate stub of $name would land outside the middle of its stack"
        }
    }
    set xGn [expr {$xRight - 1.10}]
    set xNg [expr {$xGn - $pitch}]
    set xN1 [expr {$xNg - $pitch}]
    set yRow2 0.0
    set yRow1 [snap [expr {$stackH + $ringGap}]]
    set yRab [snap [expr {-$ringGap - $rabH}]]

    # Draw the stacks
    set placed [dict create]
    foreach {name x y} [list rp2 $xLeft $yRow2 rp1 $xLeft $yRow1 rn2 $xRight $yRow2 rn1 $xRight $yRow1] {
        dict set placed $name [ladder::pseudo_res {*}$stackArgs -origin [list $x $y]]
    }
    dict set placed rab [ladder::pseudo_res {*}$rabArgs -origin [list $xRight $yRab]]
    dict for {name result} $placed {
        set stack [dict get $stacks $name]
        keep [dict get $stack a] [terminal $result a]
        keep [dict get $stack b] [terminal $result b]
        keep ${name}_[dict get $stack pairs] [terminal $result mid]
    }
    progress "drew the pseudo-resistors rp1 rp2 rn1 rn2 rab"

    # Draw the capacitors over the stacks
    # Every array has its lowest units capBase above the lower stacks. The
    # lowest capBase is taken where no bottom-plate track or top pad shares
    # a height with a stack pad, because the wires from both run side by
    # side into the left channels, and where the met1 bus stub of cc and
    # cac lies inside the ring of a lower stack.
    set padSpans [concat [spans $stackSize {a b} $yRow2] [spans $stackSize {a b} $yRow1]]
    set cgCorner [unitBottom $cpSize $side]
    set ccCorner [unitBottom $ccSize [dict get $caps cc side]]
    set cacCorner [unitBottom $cacSize [dict get $caps cac side]]
    set inside [list [expr {$yRow2 + 0.52 + 0.14}] [expr {$yRow2 + $stackH - 0.52 - 0.14}]]
    set capBase ""
    for {set base 2.0} {$base < $stackH} {set base [expr {$base + 0.05}]} {
        set fits [apart $padSpans [spans $cpSize {bottom.cp1 bottom.cp2 top} [expr {$base - $cgCorner}]]]
        foreach {size name corner} [list $ccSize cc $ccCorner $cacSize cac $cacCorner] {
            set dy [expr {$base - $corner}]
            lassign [firstOf $size bottom.$name] layer x1 y1 x2 y2
            if {$y1 + $dy < [lindex $inside 0] || $y2 + $dy > [lindex $inside 1]
                || ![apart $padSpans [spans $size [list bottom.$name top] $dy]]} {
                set fits 0
            }
        }
        if {$fits} {
            set capBase [snap $base]
            break
        }
    }
    if {$capBase eq ""} {
        error "no height over the stacks keeps the capacitor tracks clear of the stack pads"
    }
    set cgY [snap [expr {$capBase - $cgCorner}]]
    set cp [ladder::cap_array -units [list cp1 $unitCount cp2 $unitCount] -w $side -origin [list $cpX $cgY]]
    set cn [ladder::cap_array -units [list cn1 $unitCount cn2 $unitCount] -w $side -origin [list $cnX $cgY]]
    set y [snap [expr {$capBase - $cacCorner}]]
    set cac [ladder::cap_array -units {cac 1} -w [dict get $caps cac side] -origin [list $cacX $y]]
    set y [snap [expr {$capBase - $ccCorner}]]
    set cc [ladder::cap_array -units {cc 1} -w [dict get $caps cc side] -origin [list $ccX $y]]
    foreach {result names} [list $cp {cp1 cp2} $cn {cn1 cn2} $cac cac $cc cc] {
        keep [dict get $caps [lindex $names 0] top] [terminal $result top]
        foreach name $names {
            keep [dict get $caps $name bottom] [terminal $result bottom.$name]
        }
    }
    progress "drew the capacitor arrays $capBase um above the stacks, unit pitch [dict get $cp pitch] um"

    # Draw the NMOS rows right-aligned against their riser group
    set xRisers [dict create n1 $xN1 ng $xNg gn $xGn]
    set x $xN1
    foreach net {ibias outA ndA} {
        set x [expr {$x - $pitch}]
        dict set xRisers $net $x
    }
    set nmosRight [snap [expr {[dict get $xRisers ndA] - 0.13 - 0.14 - $ringMargin}]]

    # Stack the rows downwards, lowering each until its tracks clear the rab pads
    # The wires from the rab pads run left across the riser group on met2,
    # so the gn, n1 and ng tracks that reach the same group must not share
    # a height with them.
    set crossing {n3 gate n2 {gate.b drain.a} n1 {}}
    set rabSpans [spans $rabSize {a b} $yRab]
    set rows [dict create]
    set drops {}
    set top [snap [expr {$yRow2 - 0.3 - $ringMargin}]]
    foreach name {n3 n2 n1} {
        set size [dict get $rowSizes $name]
        set box [dict get $size bbox]
        set y ""
        for {set dy 0.0} {$dy < 2.0} {set dy [expr {$dy + 0.05}]} {
            set base [snap [expr {$top - $dy - [height $box]}]]
            if {[apart $rabSpans [spans $size [dict get $crossing $name] $base]]} {
                set y $base
                lappend drops $name [format %.2f $dy]
                break
            }
        }
        if {$y eq ""} {
            error "no height of the $name row keeps its tracks clear of the rab pads"
        }
        dict set rows $name [{*}[dict get $rowOptions $name] \
            -origin [list [snap [expr {$nmosRight - [width $box]}]] $y]]
        set top [expr {$y - 0.3}]
    }
    set nmosRing [ladder::guard_ring -type ptap \
        -box [ladder::Union [lmap name {n1 n2 n3} {dict get $rows $name bbox}]]]
    keep vss [terminal $nmosRing ring]

    # Draw the PMOS rows left-aligned against their riser group, below rab
    set x [expr {$xGn + $pitch}]
    foreach net {n1B ndB outB} {
        dict set xRisers $net $x
        set x [expr {$x + $pitch}]
    }
    set pmosLeft [snap [expr {[dict get $xRisers outB] + 0.13 + 0.14 + 0.18 + $ringMargin}]]
    set y [snap [expr {$yRab - $ringGap - 0.18 - $ringMargin}]]
    foreach name {p1 p2} {
        set y [snap [expr {$y - [height [dict get $rowBoxes $name]]}]]
        dict set rows $name [{*}[dict get $rowOptions $name] -origin [list $pmosLeft $y]]
        set y [expr {$y - 0.3}]
    }
    set pmosRing [ladder::guard_ring -type ntap \
        -box [ladder::Union [lmap name {p1 p2} {dict get $rows $name bbox}]]]
    keep vdd [terminal $pmosRing ring]

    # Record the row tracks with their nets
    set trackNets {
        n1 {gate ibias source vss drain.mb ibias drain.mt tail}
        n2 {gate.a gp gate.b gn source tail drain.a n1 drain.b nd}
        n3 {gate ng source vss drain.m6 out}
        p1 {gate nd source vdd drain.m4 nd drain.m3 n1}
        p2 {gate n1 source vdd drain.m5 out}
    }
    dict for {name nets} $trackNets {
        dict for {track net} $nets {
            keep $net [terminal [dict get $rows $name] $track]
        }
    }
    progress "drew the NMOS and PMOS rows in their guard rings, NMOS rows lowered by [join $drops] um"

    # Place the rz segments upright right of the out riser, their tops level with the cc top pad
    # The segments alternate their joins between top and bottom, so n1
    # enters the first one at the bottom from the p2 gate track and nz
    # leaves the last one at the top, or at the bottom for an even count.
    set xOut [snap [expr {max($xRight + $rabW - 0.18, [lindex [dict get $pmosRing bbox] 2] - 0.18,
        [lindex [dict get $cc bbox] 2]) + 0.14 + 0.13}]]
    set xRz [snap [expr {$xOut + 1.0}]]
    set nzY [centreY [lindex [terminal $cc top] 1]]
    set rzTop [snap [expr {$nzY + 0.4}]]
    set segmentCount [dict get $rz segments]
    set segments {}
    for {set i 1} {$i <= $segmentCount} {incr i} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 rz_$i l [dict get $rz l] guard 0
        select cell rz_$i
        lassign [select bbox] x1 y1 x2 y2
        set rzW [expr {($x2 - $x1) / 200.0}]
        set rzH [expr {($y2 - $y1) / 200.0}]

        # Step the segments at the generator's own pitch for nx resistors
        set segmentPitch [expr {$rzW + 0.48}]
        set x [snap [expr {$xRz + ($i - 1) * $segmentPitch}]]
        move to [format %.3fum [snap [expr {$x - $rzW / 2.0}]]] [format %.3fum [expr {$rzTop - $rzH}]]
        select clear
        lappend segments [segmentContacts rz_$i]
    }
    set rzBottom [expr {$rzTop - $rzH}]

    # Record the segment contacts under the schematic's node names
    set nodes [list [dict get $rz a]]
    for {set i 1} {$i < $segmentCount} {incr i} {
        lappend nodes rz_$i
    }
    lappend nodes [dict get $rz b]
    set i 0
    foreach contacts $segments {
        lassign $contacts bottom top
        if {$i % 2} {
            keep [lindex $nodes [expr {$i + 1}]] [list $bottom]
            keep [lindex $nodes $i] [list $top]
        } else {
            keep [lindex $nodes $i] [list $bottom]
            keep [lindex $nodes [expr {$i + 1}]] [list $top]
        }
        incr i
    }
    progress "placed rz, $segmentCount segments of [format %.3f $rzW] x [format %.3f $rzH] um from the kit's generator"

    # ---------------------------------------------------------------
    # Routing
    # ---------------------------------------------------------------

    set n1Row [dict get $rows n1]
    set n2Row [dict get $rows n2]
    set n3Row [dict get $rows n3]
    set p1Row [dict get $rows p1]
    set p2Row [dict get $rows p2]
    set ys [dict create]

    # Tie the row sources to their rings
    set xVss [centreX [lindex [terminal $nmosRing ring] 2]]
    foreach row [list $n1Row $n3Row] {
        reach vss [firstOf $row source] $xVss
    }
    set xVdd [centreX [lindex [terminal $pmosRing ring] 2]]
    foreach row [list $p1Row $p2Row] {
        reach vdd [firstOf $row source] $xVdd
    }

    # Join the stack inputs to the bottom-plate buses
    foreach {stack cap array} [list rp1 cp1 $cp rp2 cp2 $cp rn1 cn1 $cn rn2 cn2 $cn] {
        set bus [firstOf $array bottom.$cap]
        set net [dict get $caps $cap bottom]
        set y [reach $net [firstOf [dict get $placed $stack] a] [centreX $bus]]
        riser $net [centreX $bus] [list [lindex $bus 2] [lindex $bus 4] $y]
    }

    # Route gp down the left side to the pair gate
    set xGp [expr {min([centreX [firstOf $cp bottom.cp2]] - $pitch,
        [lindex [dict get $nmosRing bbox] 0] - 0.14 - 0.13)}]
    set xTail [expr {$xGp - $pitch}]
    trunk gp $xGp [list [firstOf [dict get $placed rp1] b] [firstOf [dict get $placed rp2] b] \
        [lindex [terminal $cp top] 1] [firstOf $n2Row gate.a]]

    # Route tail on the left side
    trunk tail $xTail [list [firstOf $n1Row drain.mt] [firstOf $n2Row source]]

    # Route gn down the column gap
    trunk gn $xGn [list [firstOf [dict get $placed rn1] b] [firstOf [dict get $placed rn2] b] \
        [lindex [terminal $cn top] 1] [firstOf $n2Row gate.b]]

    # Route ng from cac and rab to the m6 gate
    trunk ng $xNg [list [lindex [terminal $cac bottom.cac] 1] [firstOf [dict get $placed rab] b] \
        [firstOf $n3Row gate]]

    # Route ibias from rab to the bias diode
    set xIbias [dict get $xRisers ibias]
    set ibiasRiser [trunk ibias $xIbias [list [firstOf [dict get $placed rab] a] [firstOf $n1Row gate] \
        [firstOf $n1Row drain.mb]]]

    # Bring out, nz and n1 to the right of the stacks
    set outRightYs [list [reach out [lindex [terminal $cc bottom.cc] 1] $xOut] \
        [reach out [firstOf $p2Row drain.m5] $xOut]]
    set outRiser [riser out $xOut $outRightYs]
    set y [reach n1 [firstOf $p2Row gate] $xRz]
    vwire n1 $xRz [expr {$y - 0.16}] [expr {$rzBottom + 0.6}]

    # Join the rz segments in series at alternate ends
    for {set i 1} {$i < $segmentCount} {incr i} {
        set end [expr {$i % 2 ? 1 : 0}]
        lassign [lindex $segments [expr {$i - 1}] $end] layer x1 y1 x2 y2
        lassign [lindex $segments $i $end] layer a1 b1 a2 b2
        if {$end} {
            wire rz_$i met1 $x1 [expr {$y2 - 0.3}] $a2 $y2
        } else {
            wire rz_$i met1 $x1 $y1 $a2 [expr {$y1 + 0.3}]
        }
    }

    # Bring nz from the cc top pad to the free end of the last segment
    # An even count leaves that end at the bottom, and nz then drops to it
    # on a met1 riser right of the segments.
    lassign [lindex $segments end] bottom top
    set xLast [centreX $bottom]
    if {$segmentCount % 2} {
        reach nz [lindex [terminal $cc top] 1] $xLast $nzY
    } else {
        set xNz [snap [expr {$xLast + $segmentPitch}]]
        reach nz [lindex [terminal $cc top] 1] $xNz $nzY
        lassign $bottom layer x1 y1 x2 y2
        vwire nz $xNz $y1 [expr {$nzY + 0.16}]
        wire nz met1 $x1 $y1 [expr {$xNz + 0.13}] [expr {$y1 + 0.3}]
    }

    # Connect the rows to their risers in the gap
    dict lappend ys n1 [reach n1 [lindex [terminal $cac top] 1] $xN1]
    dict lappend ys n1 [reach n1 [firstOf $n2Row drain.a] $xN1]
    dict lappend ys ndA [reach nd [firstOf $n2Row drain.b] [dict get $xRisers ndA]]
    dict lappend ys outA [reach out [firstOf $n3Row drain.m6] [dict get $xRisers outA]]
    dict lappend ys n1B [reach n1 [firstOf $p1Row drain.m3] [dict get $xRisers n1B]]
    dict lappend ys n1B [reach n1 [firstOf $p2Row gate] [dict get $xRisers n1B]]
    dict lappend ys ndB [reach nd [firstOf $p1Row gate] [dict get $xRisers ndB]]
    dict lappend ys ndB [reach nd [firstOf $p1Row drain.m4] [dict get $xRisers ndB]]
    dict lappend ys outB [reach out [firstOf $p2Row drain.m5] [dict get $xRisers outB]]

    # Join each NMOS riser to its PMOS twin where met2 is free
    set low [lindex [dict get $nmosRing bbox] 1]
    set high [lindex [dict get $nmosRing bbox] 3]
    foreach {net first second} {n1 n1 n1B nd ndA ndB out outA outB} {
        set x1 [dict get $xRisers $first]
        set x2 [dict get $xRisers $second]
        set y [freeY $net $x1 $x2 $low $high]
        hwire $net $y [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]
        via1 $net $x1 $y
        via1 $net $x2 $y
        dict lappend ys $first $y
        dict lappend ys $second $y
    }
    riser n1 $xN1 [dict get $ys n1]
    foreach {key net} {ndA nd outA out n1B n1 ndB nd outB out} {
        riser $net [dict get $xRisers $key] [dict get $ys $key]
    }
    progress "routed the cell"

    # ---------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------

    # Label the ports on metal
    portLabel inp1 [firstOf $cp bottom.cp1]
    portLabel inp2 [firstOf $cp bottom.cp2]
    portLabel inn1 [firstOf $cn bottom.cn1]
    portLabel inn2 [firstOf $cn bottom.cn2]
    portLabel out $outRiser
    portLabel ibias $ibiasRiser
    portLabel vdd [lindex [terminal $pmosRing ring] 2]
    portLabel vss [lindex [terminal $nmosRing ring] 2]
}

proc ota::finish {} {
    global buildDir

    # Write the GDS
    set path [file join $buildDir mi_ota.gds]
    select top cell
    gds write $path
    progress "wrote $path"

    # Report the size
    lassign [box values] x1 y1 x2 y2
    set w [expr {($x2 - $x1) / 200.0}]
    set h [expr {($y2 - $y1) / 200.0}]
    progress "cell [format %.2f $w] x [format %.2f $h] um, [format %.0f [expr {$w * $h}]] um2"
}

if {[catch {
    cellname create mi_ota
    load mi_ota
    select top cell
    edit
    ota::build
    ota::finish
} message options]} {
    puts stderr "mi_ota: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
