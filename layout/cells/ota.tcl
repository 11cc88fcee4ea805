# OTA floorplan

source [file join [file dirname [file dirname [file normalize [info script]]]] kit kit.tcl]

namespace eval ota {}

# Draw an OTA from its sizing and give its bbox, ports, shapes, keepouts and parts
# Capacitors beyond those of mi_ota are trims on a gate, drawn beside the
# array of that gate by ota::trims. The keepouts close the rows, stacks
# and arrays to the wires of a cell above, because they hold metal and
# vias that the shapes do not record.
proc ota::build {name sizing {children {}}} {
    kit::begin $name {met3 met4}
    set entries [readDesign $sizing]
    set plan [placeBlocks $entries]
    set plan [routeNets $plan]
    labelPorts $plan
    dict with plan {}
    return [kit::result keepouts [keepouts $plan] \
        parts [dict create stacks $placed cp $cp cn $cn cc $cc cac $cac trims $trims rows $rows \
            nmosRing $nmosRing pmosRing $pmosRing xOut $xOut]]
}

# Read the entries of the sizing and check what the floorplan takes for granted
proc ota::readDesign {design} {
    set mb [kit::entry $design devices mb {d ibias g ibias s vss b vss}]
    set mt [kit::entry $design devices mt {d tail g ibias s vss b vss}]
    set m6 [kit::entry $design devices m6 {d out g ng s vss b vss}]
    set m1 [kit::entry $design devices m1 {d n1 g gp s tail b vss}]
    set m2 [kit::entry $design devices m2 {d nd g gn s tail b vss}]
    set m3 [kit::entry $design devices m3 {d n1 g nd s vdd b vdd}]
    set m4 [kit::entry $design devices m4 {d nd g nd s vdd b vdd}]
    set m5 [kit::entry $design devices m5 {d out g n1 s vdd b vdd}]
    foreach {first second} [list $mb $mt $m1 $m2 $m4 $m3] {
        if {![kit::same $first $second {w l}]} {
            error "devices that share a row must have the same w and l"
        }
    }
    set extra [lsearch -all -inline -not -regexp [dict keys [dict get $design devices]] {^m[1-6bt]$}]
    if {$extra ne ""} {
        error "the floorplan has no place for devices $extra"
    }
    if {[dict get $m1 m] != [dict get $m2 m]} {
        error "m1 and m2 must have the same finger count"
    }
    set stacks [dict create]
    foreach {name a b} {rp1 inp1 gp rp2 inp2 gp rn1 inn1 gn rn2 inn2 gn rab ibias ng} {
        dict set stacks $name [kit::entry $design stacks $name [list a $a b $b]]
    }
    foreach name {rp2 rn1 rn2} {
        if {![kit::same [dict get $stacks rp1] [dict get $stacks $name] {pairs w l}]} {
            error "the input stacks must all have the same size"
        }
    }
    set caps [dict create]
    foreach {name top bottom} {cp1 gp inp1 cp2 gp inp2 cn1 gn inn1 cn2 gn inn2 cc nz out cac n1 ng} {
        dict set caps $name [kit::entry $design capacitors $name [list top $top bottom $bottom]]
    }
    foreach name {cp2 cn1 cn2} {
        if {![kit::same [dict get $caps cp1] [dict get $caps $name] {side m}]} {
            error "the input capacitors must all have the same side and unit count"
        }
    }
    foreach name {cc cac} {
        if {[dict get $caps $name m] != 1} {
            error "capacitor $name must be a single unit"
        }
    }
    set rz [kit::entry $design resistors rz {a n1 b nz sub vss}]

    return [dict create design $design mb $mb mt $mt m6 $m6 m1 $m1 m2 $m2 m3 $m3 m4 $m4 m5 $m5 \
        stacks $stacks caps $caps rz $rz]
}

# Draw the stacks, the capacitor arrays, the rows in their rings and rz
proc ota::placeBlocks {entries} {
    dict with entries {}

    # Measure the blocks
    set stack [dict get $stacks rp1]
    set stackArgs [list -pairs [dict get $stack pairs] -rows [dict get $stack pairs] \
        -w [dict get $stack w] -l [dict get $stack l]]
    set rab [dict get $stacks rab]
    set rabArgs [list -pairs [dict get $rab pairs] -rows [dict get $rab pairs] \
        -w [dict get $rab w] -l [dict get $rab l]]
    set stackSize [kit::measure ladder::pseudo_res {*}$stackArgs]
    set stackBox [dict get $stackSize bbox]
    set rabSize [kit::measure ladder::pseudo_res {*}$rabArgs]
    set rabBox [dict get $rabSize bbox]
    set stackW [kit::width $stackBox]
    set stackH [kit::height $stackBox]
    set rabW [kit::width $rabBox]
    set rabH [kit::height $rabBox]

    set unitCount [dict get $caps cp1 m]
    set side [dict get $caps cp1 side]
    set cpSize [kit::measure ladder::cap_array -units [list cp1 $unitCount cp2 $unitCount] -w $side]
    set ccSize [kit::measure ladder::cap_array -units {cc 1} -w [dict get $caps cc side]]
    set cacSize [kit::measure ladder::cap_array -units {cac 1} -w [dict get $caps cac side]]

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
        dict set rowSizes $name [kit::measure {*}$options]
        dict set rowBoxes $name [dict get $rowSizes $name bbox]
    }
    kit::progress "measured the blocks, stack [format %.3f $stackW] x [format %.3f $stackH] um"

    # Set the columns
    # The left column holds rp2 under rp1, the right column rn2 under rn1
    # with rab below. The gap between them carries the risers n1, ng and gn
    # and the two bottom-plate buses of the cn array.
    set ringGap [kit::rule nwell_space]
    set space [kit::rule met1_space]
    set riserHalf [kit::half met1_wire]
    set pitch 0.46
    set ringMargin 0.74
    set xLeft 0.0

    # Keep the cp and cn buses just outside the ring of their column
    # A cac wider than the room beside cp overhangs the column gap, which
    # then widens to keep the cn array 1.2 um away.
    set busRight [lindex [kit::firstOf $cpSize bottom.cp1] 3]
    set cpX [kit::snap [expr {$xLeft + 0.18 - $space - $busRight}]]
    set cgW [kit::width [dict get $cpSize bbox]]
    set cacX [kit::snap [expr {$cpX + $cgW + 1.2}]]
    set cacW [kit::width [dict get $cacSize bbox]]
    set xRight [kit::snap [expr {max($xLeft + $stackW - 0.18 + $space + $riserHalf + 2.02,
        $cacX + $cacW + 1.2 - 0.18 + $space + $busRight)}]]
    set cnX [kit::snap [expr {$xRight + 0.18 - $space - $busRight}]]
    set ccX [kit::snap [expr {$cnX + $cgW + 1.2}]]
    foreach {name x x1} [list cac $cacX $xLeft cc $ccX $xRight] {
        if {$x < $x1 + 1.5 || $x > $x1 + $stackW - 1.65} {
            error "the bottom-plate stub of $name would land outside the middle of its stack"
        }
    }
    set xGn [expr {$xRight - 1.10}]
    set xNg [expr {$xGn - $pitch}]
    set xN1 [expr {$xNg - $pitch}]
    set yRow2 0.0
    set yRow1 [kit::snap [expr {$stackH + $ringGap}]]
    set yRab [kit::snap [expr {-$ringGap - $rabH}]]

    # Draw the stacks
    set placed [dict create]
    foreach {name x y} [list rp2 $xLeft $yRow2 rp1 $xLeft $yRow1 rn2 $xRight $yRow2 rn1 $xRight $yRow1] {
        dict set placed $name [ladder::pseudo_res {*}$stackArgs -origin [list $x $y]]
    }
    dict set placed rab [ladder::pseudo_res {*}$rabArgs -origin [list $xRight $yRab]]
    dict for {name result} $placed {
        set stack [dict get $stacks $name]
        kit::keep [dict get $stack a] [kit::terminal $result a]
        kit::keep [dict get $stack b] [kit::terminal $result b]
        kit::keep ${name}_[dict get $stack pairs] [kit::terminal $result mid]
    }
    kit::progress "drew the pseudo-resistors rp1 rp2 rn1 rn2 rab"

    # Draw the capacitors over the stacks
    # Every array has its lowest units capBase above the lower stacks. The
    # lowest capBase is taken where no bottom-plate track or top pad shares
    # a height with a stack pad, because the wires from both run side by
    # side into the left channels, and where the met1 bus stub of cc and
    # cac lies inside the ring of a lower stack.
    set padSpans [concat [kit::spans $stackSize {a b} $yRow2] [kit::spans $stackSize {a b} $yRow1]]
    set cgCorner [kit::unitBottom $cpSize $side]
    set ccCorner [kit::unitBottom $ccSize [dict get $caps cc side]]
    set cacCorner [kit::unitBottom $cacSize [dict get $caps cac side]]
    set inside [list [expr {$yRow2 + 0.52 + $space}] [expr {$yRow2 + $stackH - 0.52 - $space}]]
    set capBase ""
    for {set base 2.0} {$base < $stackH} {set base [expr {$base + 0.05}]} {
        set fits [kit::apart $padSpans [kit::spans $cpSize {bottom.cp1 bottom.cp2 top} [expr {$base - $cgCorner}]]]
        foreach {size name corner} [list $ccSize cc $ccCorner $cacSize cac $cacCorner] {
            set dy [expr {$base - $corner}]
            lassign [kit::firstOf $size bottom.$name] layer x1 y1 x2 y2
            if {$y1 + $dy < [lindex $inside 0] || $y2 + $dy > [lindex $inside 1]
                || ![kit::apart $padSpans [kit::spans $size [list bottom.$name top] $dy]]} {
                set fits 0
            }
        }
        if {$fits} {
            set capBase [kit::snap $base]
            break
        }
    }
    if {$capBase eq ""} {
        error "no height over the stacks keeps the capacitor tracks clear of the stack pads"
    }
    set cgY [kit::snap [expr {$capBase - $cgCorner}]]
    set cp [ladder::cap_array -units [list cp1 $unitCount cp2 $unitCount] -w $side -origin [list $cpX $cgY]]
    set cn [ladder::cap_array -units [list cn1 $unitCount cn2 $unitCount] -w $side -origin [list $cnX $cgY]]
    set y [kit::snap [expr {$capBase - $cacCorner}]]
    set cac [ladder::cap_array -units {cac 1} -w [dict get $caps cac side] -origin [list $cacX $y]]
    set y [kit::snap [expr {$capBase - $ccCorner}]]
    set cc [ladder::cap_array -units {cc 1} -w [dict get $caps cc side] -origin [list $ccX $y]]
    foreach {result names} [list $cp {cp1 cp2} $cn {cn1 cn2} $cac cac $cc cc] {
        kit::keep [dict get $caps [lindex $names 0] top] [kit::terminal $result top]
        foreach name $names {
            kit::keep [dict get $caps $name bottom] [kit::terminal $result bottom.$name]
        }
    }
    kit::progress "drew the capacitor arrays $capBase um above the stacks, unit pitch [dict get $cp pitch] um"

    # Draw the NMOS rows right-aligned against their riser group
    set xRisers [dict create n1 $xN1 ng $xNg gn $xGn]
    set x $xN1
    foreach net {ibias outA ndA} {
        set x [expr {$x - $pitch}]
        dict set xRisers $net $x
    }
    set nmosRight [kit::snap [expr {[dict get $xRisers ndA] - $riserHalf - $space - $ringMargin}]]

    # Stack the rows downwards, lowering each until its tracks clear the rab pads
    # The wires from the rab pads run left across the riser group on met2,
    # so the gn, n1 and ng tracks that reach the same group must not share
    # a height with them.
    set crossing {n3 gate n2 {gate.b drain.a} n1 {}}
    set rabSpans [kit::spans $rabSize {a b} $yRab]
    set rows [dict create]
    set drops {}
    set top [kit::snap [expr {$yRow2 - 0.3 - $ringMargin}]]
    foreach name {n3 n2 n1} {
        set size [dict get $rowSizes $name]
        set box [dict get $size bbox]
        set y ""
        for {set dy 0.0} {$dy < 2.0} {set dy [expr {$dy + 0.05}]} {
            set base [kit::snap [expr {$top - $dy - [kit::height $box]}]]
            if {[kit::apart $rabSpans [kit::spans $size [dict get $crossing $name] $base]]} {
                set y $base
                lappend drops $name [format %.2f $dy]
                break
            }
        }
        if {$y eq ""} {
            error "no height of the $name row keeps its tracks clear of the rab pads"
        }
        dict set rows $name [{*}[dict get $rowOptions $name] \
            -origin [list [kit::snap [expr {$nmosRight - [kit::width $box]}]] $y]]
        set top [expr {$y - 0.3}]
    }
    set nmosRing [ladder::guard_ring -type ptap \
        -box [ladder::Union [lmap name {n1 n2 n3} {dict get $rows $name bbox}]]]
    kit::keep vss [kit::terminal $nmosRing ring]

    # Draw the PMOS rows left-aligned against their riser group, below rab
    set x [expr {$xGn + $pitch}]
    foreach net {n1B ndB outB} {
        dict set xRisers $net $x
        set x [expr {$x + $pitch}]
    }
    set pmosLeft [kit::snap [expr {[dict get $xRisers outB] + $riserHalf + $space + 0.18 + $ringMargin}]]
    set y [kit::snap [expr {$yRab - $ringGap - 0.18 - $ringMargin}]]
    foreach name {p1 p2} {
        set y [kit::snap [expr {$y - [kit::height [dict get $rowBoxes $name]]}]]
        dict set rows $name [{*}[dict get $rowOptions $name] -origin [list $pmosLeft $y]]
        set y [expr {$y - 0.3}]
    }
    set pmosRing [ladder::guard_ring -type ntap \
        -box [ladder::Union [lmap name {p1 p2} {dict get $rows $name bbox}]]]
    kit::keep vdd [kit::terminal $pmosRing ring]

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
            kit::keep $net [kit::terminal [dict get $rows $name] $track]
        }
    }
    kit::progress "drew the NMOS and PMOS rows in their guard rings, NMOS rows lowered by [join $drops] um"

    # Place the rz segments upright right of the out riser, their tops level with the cc top pad
    # The segments alternate their joins between top and bottom, so n1
    # enters the first one at the bottom from the p2 gate track and nz
    # leaves the last one at the top, or at the bottom for an even count.
    set xOut [kit::snap [expr {max($xRight + $rabW - 0.18, [lindex [dict get $pmosRing bbox] 2] - 0.18,
        [lindex [dict get $cc bbox] 2]) + $space + $riserHalf}]]
    set xRz [kit::snap [expr {$xOut + 1.0}]]
    set nzY [kit::centreY [lindex [kit::terminal $cc top] 1]]
    set rzTop [kit::snap [expr {$nzY + 0.4}]]
    set segmentCount [dict get $rz segments]
    set chain [kit::segments rz $segmentCount [dict get $rz l] $xRz $rzTop]
    set segments [dict get $chain contacts]
    set segmentPitch [dict get $chain pitch]
    set rzW [dict get $chain width]
    set rzH [dict get $chain height]
    set rzBottom [expr {$rzTop - $rzH}]
    kit::series $segments [kit::nodes rz $segmentCount [dict get $rz a] [dict get $rz b]] top
    kit::progress "placed rz, $segmentCount segments of [format %.3f $rzW] x [format %.3f $rzH] um from the kit's generator"

    set plan [dict create design $design]
    foreach key {caps stacks rz placed pitch cp cn cc cac rows nmosRing pmosRing xRisers xGn xNg xN1 xOut xRz
            nzY segments segmentCount segmentPitch rzBottom} {
        dict set plan $key [set $key]
    }
    return $plan
}

# Route the nets of the floorplan and draw the trims
proc ota::routeNets {plan} {
    dict with plan {}
    set space [kit::rule met1_space]
    set riserHalf [kit::half met1_wire]
    set padX [lindex [kit::pad via1 met2] 0]
    set padY [lindex [kit::pad via1 met1] 1]

    set n1Row [dict get $rows n1]
    set n2Row [dict get $rows n2]
    set n3Row [dict get $rows n3]
    set p1Row [dict get $rows p1]
    set p2Row [dict get $rows p2]
    set ys [dict create]

    # Tie the row sources to their rings
    set xVss [kit::centreX [lindex [kit::terminal $nmosRing ring] 2]]
    foreach row [list $n1Row $n3Row] {
        kit::reach vss [kit::firstOf $row source] $xVss
    }
    set xVdd [kit::centreX [lindex [kit::terminal $pmosRing ring] 2]]
    foreach row [list $p1Row $p2Row] {
        kit::reach vdd [kit::firstOf $row source] $xVdd
    }

    # Join the stack inputs to the bottom-plate buses
    foreach {stack cap array} [list rp1 cp1 $cp rp2 cp2 $cp rn1 cn1 $cn rn2 cn2 $cn] {
        set bus [kit::firstOf $array bottom.$cap]
        set net [dict get $caps $cap bottom]
        set y [kit::reach $net [kit::firstOf [dict get $placed $stack] a] [kit::centreX $bus]]
        kit::riser $net [kit::centreX $bus] [list [lindex $bus 2] [lindex $bus 4] $y]
    }

    # Route gp down the left side to the pair gate
    set xGp [expr {min([kit::centreX [kit::firstOf $cp bottom.cp2]] - $pitch,
        [lindex [dict get $nmosRing bbox] 0] - $space - $riserHalf)}]
    set xTail [expr {$xGp - $pitch}]
    kit::trunk gp $xGp [list [kit::firstOf [dict get $placed rp1] b] [kit::firstOf [dict get $placed rp2] b] \
        [lindex [kit::terminal $cp top] 1] [kit::firstOf $n2Row gate.a]]

    # Route tail on the left side
    kit::trunk tail $xTail [list [kit::firstOf $n1Row drain.mt] [kit::firstOf $n2Row source]]

    # Route gn down the column gap
    kit::trunk gn $xGn [list [kit::firstOf [dict get $placed rn1] b] [kit::firstOf [dict get $placed rn2] b] \
        [lindex [kit::terminal $cn top] 1] [kit::firstOf $n2Row gate.b]]

    # Route ng from cac and rab to the m6 gate
    kit::trunk ng $xNg [list [lindex [kit::terminal $cac bottom.cac] 1] [kit::firstOf [dict get $placed rab] b] \
        [kit::firstOf $n3Row gate]]

    # Route ibias from rab to the bias diode
    set xIbias [dict get $xRisers ibias]
    set ibiasRiser [kit::trunk ibias $xIbias [list [kit::firstOf [dict get $placed rab] a] [kit::firstOf $n1Row gate] \
        [kit::firstOf $n1Row drain.mb]]]

    # Bring out, nz and n1 to the right of the stacks
    set outRightYs [list [kit::reach out [lindex [kit::terminal $cc bottom.cc] 1] $xOut] \
        [kit::reach out [kit::firstOf $p2Row drain.m5] $xOut]]
    set outRiser [kit::riser out $xOut $outRightYs]
    set y [kit::reach n1 [kit::firstOf $p2Row gate] $xRz]
    kit::vwire n1 $xRz [expr {$y - $padY}] [expr {$rzBottom + 0.6}]

    # Bring nz from the cc top pad to the free end of the last segment
    # An even count leaves that end at the bottom, and nz then drops to it
    # on a met1 riser right of the segments.
    lassign [lindex $segments end] bottom top
    set xLast [kit::centreX $bottom]
    if {$segmentCount % 2} {
        kit::reach nz [lindex [kit::terminal $cc top] 1] $xLast $nzY
    } else {
        set xNz [kit::snap [expr {$xLast + $segmentPitch}]]
        kit::reach nz [lindex [kit::terminal $cc top] 1] $xNz $nzY
        lassign $bottom layer x1 y1 x2 y2
        kit::vwire nz $xNz $y1 [expr {$nzY + $padY}]
        kit::wire nz met1 $x1 $y1 [expr {$xNz + $riserHalf}] [expr {$y1 + [kit::rule met1_bar]}]
    }

    # Connect the rows to their risers in the gap
    dict lappend ys n1 [kit::reach n1 [lindex [kit::terminal $cac top] 1] $xN1]
    dict lappend ys n1 [kit::reach n1 [kit::firstOf $n2Row drain.a] $xN1]
    dict lappend ys ndA [kit::reach nd [kit::firstOf $n2Row drain.b] [dict get $xRisers ndA]]
    dict lappend ys outA [kit::reach out [kit::firstOf $n3Row drain.m6] [dict get $xRisers outA]]
    dict lappend ys n1B [kit::reach n1 [kit::firstOf $p1Row drain.m3] [dict get $xRisers n1B]]
    dict lappend ys n1B [kit::reach n1 [kit::firstOf $p2Row gate] [dict get $xRisers n1B]]
    dict lappend ys ndB [kit::reach nd [kit::firstOf $p1Row gate] [dict get $xRisers ndB]]
    dict lappend ys ndB [kit::reach nd [kit::firstOf $p1Row drain.m4] [dict get $xRisers ndB]]
    dict lappend ys outB [kit::reach out [kit::firstOf $p2Row drain.m5] [dict get $xRisers outB]]

    # Join each NMOS riser to its PMOS twin where met2 is free
    set low [lindex [dict get $nmosRing bbox] 1]
    set high [lindex [dict get $nmosRing bbox] 3]
    foreach {net first second} {n1 n1 n1B nd ndA ndB out outA outB} {
        set x1 [dict get $xRisers $first]
        set x2 [dict get $xRisers $second]
        set y [kit::freeY $net $x1 $x2 $low $high]
        kit::hwire $net $y [expr {$x1 - $padX}] [expr {$x2 + $padX}]
        kit::via1 $net $x1 $y
        kit::via1 $net $x2 $y
        dict lappend ys $first $y
        dict lappend ys $second $y
    }
    kit::riser n1 $xN1 [dict get $ys n1]
    foreach {key net} {ndA nd outA out n1B n1 ndB nd outB out} {
        kit::riser $net [dict get $xRisers $key] [dict get $ys $key]
    }
    set trims [trims $design [dict create gp $cp gn $cn] [dict create gp [dict get $cac bbox] gn [dict get $cc bbox]] \
        $placed [lindex [kit::terminal $nmosRing ring] 1]]
    kit::progress "routed the cell"

    return [dict merge $plan [dict create outRiser $outRiser ibiasRiser $ibiasRiser trims $trims]]
}

# Label the ports on metal
proc ota::labelPorts {plan} {
    dict with plan {}
    set labels [dict create inp1 [kit::firstOf $cp bottom.cp1] inp2 [kit::firstOf $cp bottom.cp2] \
        inn1 [kit::firstOf $cn bottom.cn1] inn2 [kit::firstOf $cn bottom.cn2] out $outRiser]
    dict set labels ibias $ibiasRiser
    dict set labels vdd [lindex [kit::terminal $pmosRing ring] 2]
    dict set labels vss [lindex [kit::terminal $nmosRing ring] 2]
    dict for {name rect} $labels {
        kit::portLabel $name $rect
    }
}

# List the areas of the cell that a cell above must keep its wires out of
# Rows, stacks and arrays hold met1 and via1 that the shapes do not
# record, so met1 stays out of them and via2 out of the rows, the arrays
# and the stack pads. Met3 must also keep 1.34 um from a MiM cap (capm.11).
proc ota::keepouts {plan} {
    dict with plan {}
    set areas {}
    dict for {name row} $rows {
        set extent [dict get $row bbox]
        lappend areas [list met1 {*}$extent] [list via2 {*}$extent]
    }
    dict for {name stack} $placed {
        lappend areas [list met1 {*}[dict get $stack bbox]]
        foreach terminal {a b} {
            lassign [lindex [dict get $stack terminals $terminal] 0] layer x1 y1 x2 y2
            lappend areas [list via2 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]]
        }
    }
    set met3 [kit::rule capm_met3]
    set met4 [kit::rule capm_met4]
    foreach array [concat [list $cp $cn $cc $cac] [dict values $trims]] {
        lassign [dict get $array bbox] x1 y1 x2 y2
        lappend areas [list met1 $x1 $y1 $x2 $y2]
        foreach {layer margin} [list met3 $met3 met4 $met4] {
            lappend areas [list $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
        }
        lappend areas [list via2 [expr {$x1 - $met3}] [expr {$y1 - $met3}] [expr {$x2 + $met3}] [expr {$y2 + $met3}]]
    }
    return $areas
}

# Draw the trims of each gate as one array right of the array of that gate
# A trim runs from gp or gn to an input of the same gate or to vss. Both
# arrays sit at one height and are strapped alike to the spines of their
# gates, so that gp and gn keep equal wiring. Every name leaves the lowest
# row on its own met2 riser left of the array, which rises from the input's
# track in the top row channel of the gate's array or drops to the NMOS
# ring for vss. The names are ordered by the height of that track, vss
# last, so that the risers nest without crossing.
proc ota::trims {design hosts below stacks ring} {
    set capacitors [dict get $design capacitors]

    # Group the trims by gate with the height of the track they rise from
    set groups [dict create]
    dict for {name cap} $capacitors {
        if {$name in {cp1 cp2 cn1 cn2 cc cac}} continue
        set top [dict get $cap top]
        set bottom [dict get $cap bottom]
        set track ""
        if {[dict exists $hosts $top]} {
            set track [hostTrack $capacitors [dict get $hosts $top] $bottom]
        }
        if {$track eq "" && ($bottom ne "vss" || ![dict exists $hosts $top])} {
            error "capacitor $name from $top to $bottom has no place in the floorplan, which takes trims from gp or gn to an input of the same gate or to vss"
        }
        dict lappend groups $top [list [expr {$track eq "" ? -1e9 : [kit::centreY $track]}] $name]
    }

    # Measure one array per gate
    set trims [dict create]
    dict for {top group} $groups {
        set names [lmap pair [lsort -real -decreasing -index 0 $group] {lindex $pair 1}]
        set side [dict get $capacitors [lindex $names 0] side]
        set units {}
        foreach name $names {
            if {[dict get $capacitors $name side] != $side} {
                error "the trims of $top must share one side, but $name has [dict get $capacitors $name side] um against $side um"
            }
            lappend units $name [dict get $capacitors $name m]
        }
        set size [kit::measure ladder::cap_array -units $units -w $side]
        lassign [dict get $size bbox] a1 b1
        set base [kit::unitBottom $size $side]
        set buses {}
        foreach name $names {
            lassign [kit::firstOf $size bottom.$name] layer x1 y1 x2 y2
            lappend buses [list [expr {$x1 - $a1}] [expr {$y1 - $base}] [expr {$x2 - $a1}] [expr {$y2 - $base}]]
        }
        dict set trims $top [dict create names $names side $side units $units \
            width [kit::width [dict get $size bbox]] lift [expr {$base - $b1}] buses $buses]
    }

    # Find the lowest unit height that clears the row below on both sides
    set unitY -1e9
    dict for {top trim} $trims {
        set host [dict get $hosts $top]
        set rowBottom [expr {[kit::topCentre $host] - [dict get [lindex [dict get $host devices] 0] w] / 2.0}]
        set unitY [expr {max($unitY, $rowBottom, [lindex [dict get $below $top] 3] + 1.2 + [dict get $trim lift])}]
    }

    # Raise both until every met1 bus keeps its spacing from the rings of the stacks below
    set space [kit::rule met1_space]
    set rings {}
    dict for {name stack} $stacks {
        lappend rings {*}[lsearch -all -inline -index 0 [kit::terminal $stack mid] met1]
    }
    for {set step 0} {$step < 200} {incr step} {
        set clear 1
        dict for {top trim} $trims {
            set x [expr {[lindex [dict get $hosts $top bbox] 2] + 1.2}]
            foreach bus [dict get $trim buses] {
                lassign $bus a1 b1 a2 b2
                foreach rect $rings {
                    lassign $rect layer c1 d1 c2 d2
                    if {$c1 < $x + $a2 + $space && $x + $a1 < $c2 + $space
                        && $d1 < $unitY + $b2 + $space && $unitY + $b1 < $d2 + $space} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} break
        set unitY [expr {$unitY + 0.05}]
    }
    if {!$clear} {
        error "no height beside the arrays keeps the trim buses off the stack rings"
    }

    set arrays [dict create]
    dict for {top trim} $trims {
        set host [dict get $hosts $top]
        set names [dict get $trim names]
        set side [dict get $trim side]
        set x [kit::snap [expr {[lindex [dict get $host bbox] 2] + 1.2}]]
        set y [kit::snap [expr {$unitY - [dict get $trim lift]}]]

        # Keep the array over the stacks of its column
        set right [expr {$x + [dict get $trim width]}]
        dict for {stackName stack} $stacks {
            lassign [dict get $stack bbox] s1 t1 s2 t2
            if {$s1 < $x && $x < $s2 && $right > $s2} {
                error "the trims of $top reach x [format %.3f $right], past the end of $stackName at [format %.3f $s2]"
            }
        }
        set array [ladder::cap_array -units [dict get $trim units] -w $side -origin [list $x $y]]
        dict set arrays $top $array
        kit::keep $top [kit::terminal $array top]
        foreach name $names {
            kit::keep [dict get $capacitors $name bottom] [kit::terminal $array bottom.$name]
        }

        # Strap the lowest left unit to the spine of the gate's array on met4
        set hostTop [kit::topCentre $host]
        set spineX [kit::centreX [kit::firstOf $host top]]
        set centres {}
        foreach entry [dict get $array devices] {
            lappend centres {*}[dict get $entry centres]
        }
        lassign [lindex [lsort -real -index 1 [lsort -real -index 0 $centres]] 0] ux uy
        kit::wire $top met4 [expr {$spineX - 0.4}] [expr {min($hostTop, $uy - 0.5)}] \
            [expr {$spineX + 0.4}] [expr {max($hostTop, $uy + 0.5)}]
        kit::wire $top met4 [expr {$spineX - 0.4}] [expr {$uy - 0.5}] \
            [expr {$ux - $side / 2.0 + 0.495}] [expr {$uy + 0.5}]

        # Join the bottom track of the lowest row to its net on a met2 riser left of the array
        set count [llength $names]
        set k 0
        foreach name $names {
            set bottom [dict get $capacitors $name bottom]
            set tracks [lsort -real -index 2 [lsearch -all -inline -index 0 [kit::terminal $array bottom.$name] met2]]
            lassign [lindex $tracks 0] layer t1 b1 t2 b2
            set ty [expr {($b1 + $b2) / 2.0}]
            set xv [kit::snap [expr {$x - 0.45 - 0.46 * ($count - 1 - $k)}]]
            if {$bottom eq "vss"} {
                lassign $ring layer r1 s1 r2 s2
                if {$xv < $r1 + 0.3 || $xv > $r2 - 0.3} {
                    error "the NMOS ring is not below the vss trim $name at x [format %.3f $xv]"
                }
                kit::path vss [list [expr {$t1 + 0.2}] $ty $xv $ty $xv [expr {($s1 + $s2) / 2.0}]]
                kit::via1 vss $xv [expr {($s1 + $s2) / 2.0}]
            } else {
                lassign [hostTrack $capacitors $host $bottom] layer h1 d1 h2 d2
                set hy [expr {($d1 + $d2) / 2.0}]
                kit::path $bottom [list [expr {$h2 - 0.2}] $hy $xv $hy $xv $ty [expr {$t1 + 0.2}] $ty]
            }
            incr k
        }
        kit::progress "drew the trims [join $names] on $top, [llength $centres] of [format %.2f $side] um at x [format %.3f $x]"
    }
    return $arrays
}

# Find the highest met2 track of a net in the array of a gate, or nothing
proc ota::hostTrack {capacitors host net} {
    foreach key [dict keys [dict get $host terminals]] {
        if {![string match bottom.* $key]} continue
        set name [string range $key 7 end]
        if {[dict get $capacitors $name bottom] eq $net} {
            set tracks [lsearch -all -inline -index 0 [kit::terminal $host $key] met2]
            return [lindex [lsort -real -index 2 $tracks] end]
        }
    }
    return ""
}

