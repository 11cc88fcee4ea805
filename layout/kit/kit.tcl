# Layout kit

# Load once, because a second load would empty the registries
if {[namespace exists ::kit]} return

package require json

namespace eval kit {
    variable repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Rule values in um, read through kit::rule
    variable rules [dict create]

    # Magic internal units
    dict set rules units 200.0

    # Spacing that wire checks keep to metal of another net
    dict set rules met1_space 0.14
    dict set rules met2_space 0.14
    dict set rules met3_space 0.3
    dict set rules met4_space 0.3

    # Wire widths
    # A met1 riser is as wide as the met1 of a via1, and a met3 line as
    # wide as the met3 of a via2, so a wire that ends on a via leaves no
    # notch.
    dict set rules met1_wire 0.26
    dict set rules met2_wire 0.3
    dict set rules met3_wire 0.33
    dict set rules met4_wire 0.3

    # Met1 bar that joins resistor contacts
    dict set rules met1_bar 0.3

    # Via cuts and the metal pads around them, as {width height}
    # The met2 of a via2 is 0.3 um high to fit a row track and reaches
    # 0.045 um past the cut along x, which is the direction that via2.4a
    # asks for. Both pads of a via3 hold the 0.24 um2 minimum area of met3
    # and met4 on their own, because a via stack may have no wire on either
    # layer.
    dict set rules via1 {cut 0.26 met1 {0.26 0.32} met2 {0.32 0.3}}
    dict set rules via2 {cut 0.28 met2 {0.37 0.3} met3 {0.33 0.33}}
    dict set rules via3 {cut 0.32 met3 {0.5 0.5} met4 {0.5 0.5}}

    # Spacing of res_xhigh_po segments at the generator's own pitch for nx resistors
    dict set rules res_space 0.48

    # Met3 and met4 kept off a MiM capacitor (capm.11 for met3)
    dict set rules capm_met3 1.34
    dict set rules capm_met4 0.5

    # N-well spacing between rings of different nets (nwell.2a)
    dict set rules nwell_space 1.27

    # Cell that is being drawn, and the cells that wait for it
    variable cell ""
    variable waiting {}

    # Registry of each cell, keyed by cell name
    # A shape is {kind net layer x1 y1 x2 y2}, where kind is wire, via1,
    # via2, via3 or terminal. Checked maps a layer to the spacing that its
    # wires keep, and a keepout {layer x1 y1 x2 y2} closes an area to a
    # layer (via2 for an area where no via2 may land on met2).
    variable shapes
    variable checked
    variable keepouts
    variable ports
    variable placements
    array set shapes {}
    array set checked {}
    array set keepouts {}
    array set ports {}
    array set placements {}

    # Sizing and result of every cell built in this session
    variable built
    array set built {}
}

source [file join $kit::repo layout primitives primitives.tcl]

# ---------------------------------------------------------------
# Rules
# ---------------------------------------------------------------

proc kit::rule {name args} {
    return [dict get $::kit::rules $name {*}$args]
}

proc kit::half {name args} {
    return [expr {[rule $name {*}$args] / 2.0}]
}

# Give the half width and half height of the pad of a via on a layer
proc kit::pad {kind layer} {
    lassign [rule $kind $layer] width height
    return [list [expr {$width / 2.0}] [expr {$height / 2.0}]]
}

# ---------------------------------------------------------------
# Cells
# ---------------------------------------------------------------

proc kit::progress {text} {
    puts "$::kit::cell: $text"
    flush stdout
}

# Create a cell with an empty registry and make it the edit cell
# Wires on the layers listed in checked keep their spacing to the
# recorded shapes of other nets.
proc kit::begin {name checkedLayers} {
    variable shapes
    variable checked
    variable keepouts
    variable ports
    variable placements
    if {[info exists shapes($name)] || [cellname list exists $name]} {
        error "cell $name is drawn already in this session"
    }
    set shapes($name) {}
    set checked($name) [dict create]
    foreach layer $checkedLayers {
        dict set checked($name) $layer [rule ${layer}_space]
    }
    set keepouts($name) {}
    set ports($name) [dict create]
    set placements($name) [dict create]
    editCell $name
}

# Create a cell and make it the edit cell
proc kit::editCell {name} {
    variable cell
    set cell $name
    cellname create $name
    load $name
    select top cell
    edit
}

# Make an existing cell the edit cell again
proc kit::enter {name} {
    variable cell
    set cell $name
    load $name
    select top cell
    edit
}

# Build a cell by its proc, or give the result of its earlier build
# The proc is called as command name sizing children. A cell that this
# session has built already is not drawn again, and a second build of
# one name from another sizing is refused, because Magic keeps one
# cell of each name.
proc kit::make {name command sizing {children {}}} {
    variable built
    variable cell
    variable waiting
    if {[info exists built($name)]} {
        if {[dict get $built($name) sizing] ne $sizing} {
            error "cell $name is built already from another sizing"
        }
        return [dict get $built($name) result]
    }
    lappend waiting $cell
    set code [catch {{*}$command $name $sizing $children} result options]
    set parent [lindex $waiting end]
    set waiting [lrange $waiting 0 end-1]
    if {$code} {
        return -options $options $result
    }
    set built($name) [dict create sizing $sizing result $result]
    if {$parent ne ""} {
        enter $parent
    }
    return $result
}

# Give the result of the edit cell: its bbox, ports, shapes and keepouts, and more keys
proc kit::result {args} {
    variable cell
    return [dict merge [dict create bbox [cellBox] ports $::kit::ports($cell) \
        shapes $::kit::shapes($cell) keepouts $::kit::keepouts($cell)] [dict create {*}$args]]
}

proc kit::readSizing {path} {
    set file [open $path]
    set design [json::json2dict [read $file]]
    close $file
    return $design
}

# Read an entry of the sizing and check the nets that the floorplan routes
proc kit::entry {design group name nets} {
    set entry [dict get $design $group $name]
    dict for {key net} $nets {
        if {[dict get $entry $key] ne $net} {
            error "$group $name has $key on [dict get $entry $key], but the floorplan routes it to $net"
        }
    }
    return $entry
}

proc kit::same {first second keys} {
    foreach key $keys {
        if {[dict get $first $key] != [dict get $second $key]} {
            return 0
        }
    }
    return 1
}

# Give the bbox of the edit cell in um
proc kit::cellBox {} {
    set units [rule units]
    select top cell
    set box [lmap value [box values] {expr {$value / $units}}]
    select clear
    return $box
}

# Write a cell to GDS and report its size
proc kit::finish {name path} {
    enter $name
    select top cell
    gds write $path
    progress "wrote $path"
    lassign [cellBox] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    progress "cell [format %.2f $w] x [format %.2f $h] um, [format %.0f [expr {$w * $h}]] um2"
    refresh
}

# Give every kit cell fresh tiles for the next GDS write of the session
# Magic 8.3 drops URPM (79/20) from a kit resistor cell that an earlier
# gds write of the same session has written, and the resistor then
# extracts as generic poly. Moving the cell's paint out and back avoids
# it, and leaves the cell as it was.
proc kit::refresh {} {
    set current [cellname list self]
    foreach name [cellname list allcells] {
        if {[cellname list property $name gencell] eq ""} continue
        load $name
        select top cell
        edit
        select area
        move right 10
        move left 10
        select clear
    }
    load $current
    select top cell
    edit
}

# ---------------------------------------------------------------
# Drawing (um)
# ---------------------------------------------------------------

proc kit::snap {value} {
    set units [rule units]
    return [expr {round($value * $units) / $units}]
}

proc kit::paintBox {layer x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [format %.3fum [snap $value]]
    }
    box values {*}$values
    paint $layer
}

proc kit::magicLayer {layer} {
    return [dict get {li locali met1 metal1 met2 metal2 met3 metal3 met4 metal4} $layer]
}

# Record a shape in the registry of the edit cell
proc kit::record {kind net rect} {
    lappend ::kit::shapes($::kit::cell) [list $kind $net {*}$rect]
}

# Paint a metal rectangle, record it and give it back
proc kit::wire {net layer x1 y1 x2 y2 {kind wire}} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    set checked $::kit::checked($::kit::cell)
    if {[dict exists $checked $layer]} {
        clear $net $layer $x1 $y1 $x2 $y2 [dict get $checked $layer]
    }
    paintBox [magicLayer $layer] $x1 $y1 $x2 $y2
    set rect [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
    record $kind $net $rect
    return $rect
}

# Refuse a rectangle that enters a keepout or comes nearer than space to metal of another net
proc kit::clear {net layer x1 y1 x2 y2 space} {
    foreach area $::kit::keepouts($::kit::cell) {
        lassign $area otherLayer c1 d1 c2 d2
        if {$otherLayer eq $layer && $c1 < $x2 && $x1 < $c2 && $d1 < $y2 && $y1 < $d2} {
            error "$net on $layer at [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] enters a closed area"
        }
    }
    foreach shape $::kit::shapes($::kit::cell) {
        lassign $shape kind other otherLayer c1 d1 c2 d2
        if {$otherLayer ne $layer || $other eq $net} continue
        if {$c1 < $x2 + $space - 0.001 && $x1 < $c2 + $space - 0.001
            && $d1 < $y2 + $space - 0.001 && $y1 < $d2 + $space - 0.001} {
            error "$net on $layer at [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] comes within $space um of $other"
        }
    }
}

# Record the rectangles of a terminal under a net
proc kit::keep {net rects} {
    foreach rect $rects {
        record terminal $net $rect
    }
}

proc kit::hwire {net y x1 x2} {
    set half [half met2_wire]
    wire $net met2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc kit::vwire {net x y1 y2} {
    set half [half met1_wire]
    wire $net met1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Drop a via with its metal pads
proc kit::via {kind net x y} {
    set cut [half $kind cut]
    foreach layer [dict keys [dict remove [rule $kind] cut]] {
        lassign [pad $kind $layer] dx dy
        wire $net $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}] $kind
    }
    paintBox $kind [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc kit::via1 {net x y} {
    via via1 $net $x $y
}

proc kit::via2 {net x y} {
    via via2 $net $x $y
}

proc kit::via3 {net x y} {
    via via3 $net $x $y
}

# Draw met2 lines through a list of points x y ... with square ends
# Every line is first checked against the recorded met2 of other nets,
# because a cell that does not check met2 in wire still needs it here.
proc kit::path {net points} {
    set half [half met2_wire]
    set space [rule met2_space]
    set rects {}
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        set rect [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
        clear $net met2 {*}$rect $space
        lappend rects $rect
    }
    foreach rect $rects {
        wire $net met2 {*}$rect
    }
}

proc kit::centreX {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc kit::centreY {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Run met2 from a met2 rectangle to a riser at x and end in a via1
proc kit::reach {net rect x {y ""}} {
    set pad [lindex [pad via1 met2] 0]
    lassign $rect layer x1 y1 x2 y2
    if {$y eq ""} {set y [centreY $rect]}
    if {$x > $x2} {
        hwire $net $y $x1 [expr {$x + $pad}]
    } else {
        hwire $net $y [expr {$x - $pad}] $x2
    }
    via1 $net $x $y
    return $y
}

# Draw a met1 riser through a list of y values
proc kit::riser {net x ys} {
    set pad [lindex [pad via1 met1] 1]
    set half [half met1_wire]
    set low [::tcl::mathfunc::min {*}$ys]
    set high [::tcl::mathfunc::max {*}$ys]
    vwire $net $x [expr {$low - $pad}] [expr {$high + $pad}]
    return [list met1 [expr {$x - $half}] [expr {$low - $pad}] [expr {$x + $half}] [expr {$high + $pad}]]
}

# Reach every rectangle from a riser at x and draw the riser through them all and through ys
proc kit::trunk {net x rects {ys {}}} {
    foreach rect $rects {
        lappend ys [reach $net $rect $x]
    }
    return [riser $net $x $ys]
}

proc kit::terminal {result name} {
    return [dict get $result terminals $name]
}

proc kit::firstOf {result name} {
    return [lindex [dict get $result terminals $name] 0]
}

proc kit::width {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc kit::height {bbox} {
    lassign $bbox x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Find the lowest y from low up to high where met2 fits from x1 to x2 clear of all other met2
proc kit::freeY {net x1 x2 low high} {
    set pad [lindex [pad via1 met2] 0]
    set half [half met2_wire]
    set space [rule met2_space]
    set a1 [expr {$x1 - $pad - $space}]
    set a2 [expr {$x2 + $pad + $space}]
    for {set y $low} {$y <= $high} {set y [expr {$y + 0.05}]} {
        set b1 [expr {$y - $half - $space}]
        set b2 [expr {$y + $half + $space}]
        set clear 1
        foreach shape $::kit::shapes($::kit::cell) {
            lassign $shape kind other layer c1 d1 c2 d2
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
proc kit::spans {result names dy} {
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
proc kit::apart {first second} {
    set space [rule met2_space]
    foreach a $first {
        foreach b $second {
            if {[lindex $a 0] < [lindex $b 1] + $space && [lindex $b 0] < [lindex $a 1] + $space} {
                return 0
            }
        }
    }
    return 1
}

# Give the centre height of the top row of a capacitor array
proc kit::topCentre {result} {
    set ys {}
    foreach entry [dict get $result devices] {
        foreach centre [dict get $entry centres] {
            lappend ys [lindex $centre 1]
        }
    }
    return [::tcl::mathfunc::max {*}$ys]
}

# Find the bottom edge of the lowest units of a capacitor array
proc kit::unitBottom {result side} {
    set ys {}
    foreach entry [dict get $result devices] {
        foreach centre [dict get $entry centres] {
            lappend ys [lindex $centre 1]
        }
    }
    return [expr {[::tcl::mathfunc::min {*}$ys] - $side / 2.0}]
}

# Draw a primitive in a scratch cell to learn its size
proc kit::measure {command args} {
    variable cell
    cellname create ${cell}_scratch
    load ${cell}_scratch
    select top cell
    edit
    set result [$command {*}$args -origin {0 0}]
    load $cell
    select top cell
    edit
    cellname delete ${cell}_scratch
    return $result
}

# ---------------------------------------------------------------
# Kit resistors
# ---------------------------------------------------------------

# Find the met1 contacts at the bottom and top of a placed kit resistor
# Magic selects no paint inside a subcell from the parent, so the contacts
# are read in the resistor's own cell and moved to where it was placed.
proc kit::segmentContacts {instance} {
    set units [rule units]
    select cell $instance
    lassign [select bbox] px1 py1 px2 py2
    set child [instance list celldef $instance]
    load $child
    select top cell
    lassign [select bbox] cx1 cy1 cx2 cy2
    set dx [expr {($px1 - $cx1) / $units}]
    set dy [expr {($py1 - $cy1) / $units}]
    set middle [expr {($cy1 + $cy2) / (2 * $units)}]
    set contacts {}
    foreach {low high} [list [expr {$cy1 / $units}] $middle $middle [expr {$cy2 / $units}]] {
        box values {*}[lmap value [list [expr {$cx1 / $units}] $low [expr {$cx2 / $units}] $high] {
            format %.3fum $value
        }]
        select area metal1
        if {[lindex [what -list] 0] eq ""} {
            error "no met1 contact in $child between y [format %.3f $low] and [format %.3f $high] um"
        }
        lassign [select bbox] x1 y1 x2 y2
        select clear
        lappend contacts [list met1 [expr {$x1 / $units + $dx}] [expr {$y1 / $units + $dy}] \
            [expr {$x2 / $units + $dx}] [expr {$y2 / $units + $dy}]]
    }
    enter $::kit::cell
    return $contacts
}

# Draw a kit resistor segment at x y, leave it selected and give its width and height
# Equal segments share one cell, and Magic refuses a cell on an exact copy
# of itself, so two segments must not be drawn at one place.
proc kit::resistor {name l x y} {
    set units [rule units]
    set corner [list [format %.3fum $x] [format %.3fum $y]]
    box values {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name l $l guard 0
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / $units}] [expr {($y2 - $y1) / $units}]]
}

# Place a kit resistor as upright segments from x at the generator's pitch, tops at top
# The result gives the met1 contacts of every segment as {bottom top}, the
# pitch and the size of a segment.
proc kit::segments {prefix count l x top} {
    set contacts {}
    for {set i 1} {$i <= $count} {incr i} {
        lassign [resistor ${prefix}_$i $l 0 0] width height
        set pitch [expr {$width + [rule res_space]}]
        set xi [snap [expr {$x + ($i - 1) * $pitch}]]
        move to [format %.3fum [snap [expr {$xi - $width / 2.0}]]] [format %.3fum [expr {$top - $height}]]
        select clear
        lappend contacts [segmentContacts ${prefix}_$i]
    }
    return [dict create contacts $contacts pitch $pitch width $width height $height]
}

# Name the nodes of a resistor string from a to b as the schematic does
proc kit::nodes {prefix count a b} {
    set nodes [list $a]
    for {set i 1} {$i < $count} {incr i} {
        lappend nodes ${prefix}_$i
    }
    return [lappend nodes $b]
}

# Join resistor segments in series at alternate ends, record their contacts and give the joins
# The first two segments are joined at firstJoin (top or bottom), so the
# first node sits at the other end of the first segment. Segments of two
# lengths differ in height, so at the top the lower contact climbs to the
# higher one first.
proc kit::series {contacts nodes firstJoin} {
    set bar [rule met1_bar]
    set first [expr {$firstJoin eq "top" ? 1 : 0}]
    set i 0
    foreach pair $contacts {
        set end [expr {$i % 2 ? 1 - $first : $first}]
        keep [lindex $nodes [expr {$i + 1}]] [list [lindex $pair $end]]
        keep [lindex $nodes $i] [list [lindex $pair [expr {1 - $end}]]]
        incr i
    }
    set joins {}
    for {set i 1} {$i < [llength $contacts]} {incr i} {
        set net [lindex $nodes $i]
        set end [expr {$i % 2 ? $first : 1 - $first}]
        lassign [lindex $contacts [expr {$i - 1}] $end] layer x1 y1 x2 y2
        lassign [lindex $contacts $i $end] layer a1 b1 a2 b2
        if {$end} {
            if {$y2 < $b2} {
                wire $net met1 $x1 $y1 $x2 $b2
            } elseif {$b2 < $y2} {
                wire $net met1 $a1 $b1 $a2 $y2
            }
            set high [expr {max($y2, $b2)}]
            lappend joins [wire $net met1 $x1 [expr {$high - $bar}] $a2 $high]
        } else {
            lappend joins [wire $net met1 $x1 $y1 $a2 [expr {$y1 + $bar}]]
        }
    }
    return $joins
}

# ---------------------------------------------------------------
# Labels
# ---------------------------------------------------------------

# Name a net on metal
proc kit::netLabel {name rect} {
    lassign $rect layer x1 y1 x2 y2
    paintBox [magicLayer $layer] $x1 $y1 $x2 $y2
    label $name c [magicLayer $layer]
}

# Name a port on metal and record it
proc kit::portLabel {name rect} {
    netLabel $name $rect
    port make
    dict set ::kit::ports($::kit::cell) $name $rect
}

# Label a port on a terminal rectangle without painting it, and record it
proc kit::pin {name rect} {
    lassign $rect layer x1 y1 x2 y2
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c [magicLayer $layer]
    port make
    dict set ::kit::ports($::kit::cell) $name $rect
}

# Label the first rectangle of each terminal as the port named beside it
proc kit::pins {result terminalPorts} {
    foreach {terminal name} $terminalPorts {
        pin $name [firstOf $result $terminal]
    }
}

source [file join [file dirname [file normalize [info script]]] route.tcl]
