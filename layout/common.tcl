# Layout procedures shared by the analog cells

namespace eval layout {
    # Geometry is kept in Magic internal units (5 nm with magscale 1 2)
    variable scale 200
    variable units
    array set units {}

    # Routing dimensions in internal units
    variable track_pitch 100
    variable via1_half 26
    variable via1_pad 32
    variable via2_half 28
    variable via2_pad_x 37
    variable via2_pad_y 32
    variable metal3_pad 34
    variable stub_half 26
    variable overlap 20
    variable metal1_space 28
    variable diff_space 56
    variable ring_width 82
    variable ring_contact 34

    # Metal3 that is not a bottom plate keeps 1.34 um from a MIM cap (capm.11 in Magic's rules)
    variable mim_clear 268
    variable via3_margin 20
    variable bus_width 200
    variable bus_space 80
    variable tab_width 400
}

# Convert microns to internal units
proc layout::um {value} {
    variable scale
    return [expr {int(round($value * $scale))}]
}

# Report progress on stdout
proc layout::note {text} {
    puts stdout "layout: $text"
    flush stdout
}

# Paint a rectangle given in internal units
proc layout::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a horizontal or vertical wire
proc layout::hwire {layer y half x1 x2} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc layout::vwire {layer x half y1 y2} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Drop a via1 with its metal1 and metal2 pads
proc layout::via1 {x y} {
    variable via1_half
    variable via1_pad
    rect via1 [expr {$x - $via1_half}] [expr {$y - $via1_half}] \
        [expr {$x + $via1_half}] [expr {$y + $via1_half}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $via1_pad}] [expr {$y - $via1_pad}] \
            [expr {$x + $via1_pad}] [expr {$y + $via1_pad}]
    }
}

# Drop a via2 with its metal2 and metal3 pads
proc layout::via2 {x y} {
    variable via2_half
    variable via2_pad_x
    variable via2_pad_y
    variable metal3_pad
    rect via2 [expr {$x - $via2_half}] [expr {$y - $via2_half}] \
        [expr {$x + $via2_half}] [expr {$y + $via2_half}]
    rect metal2 [expr {$x - $via2_pad_x}] [expr {$y - $via2_pad_y}] \
        [expr {$x + $via2_pad_x}] [expr {$y + $via2_pad_y}]
    rect metal3 [expr {$x - $metal3_pad}] [expr {$y - $metal3_pad}] \
        [expr {$x + $metal3_pad}] [expr {$y + $metal3_pad}]
}

# Read the rectangles of a .mag file as a dict of layer to list, in internal units.
# Magic writes a cell on the lambda grid, with no magscale line, when every
# coordinate allows it, so the file's scale is converted to the internal one.
proc layout::read_mag {path} {
    lassign [tech lambda] internal lambda
    set scale {1 1}
    set layers [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [list $numerator $denominator]
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lassign $scale numerator denominator
            set factor [expr {$numerator * $lambda}]
            set divisor [expr {$denominator * $internal}]
            if {$factor % $divisor} {
                error "$path: magscale $scale does not map onto the internal grid"
            }
            set rect [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $factor / $divisor}}]
            dict lappend layers $layer $rect
        }
    }
    close $file
    return $layers
}

# Bound a list of rectangles
proc layout::bbox {rects} {
    set result {}
    foreach r $rects {
        if {$result eq {}} {
            set result $r
            continue
        }
        lassign $result x1 y1 x2 y2
        lassign $r a1 b1 a2 b2
        set result [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] \
            [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
    }
    return $result
}

# Merge touching rectangles into the bounding boxes of connected shapes
proc layout::shapes {rects} {
    set groups {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set merged [list $r]
        set rest {}
        foreach group $groups {
            set joined 0
            foreach g $group {
                lassign $g a1 b1 a2 b2
                if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                set merged [concat $merged $group]
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list $merged]]
    }
    set boxes {}
    foreach group $groups {
        lappend boxes [bbox $group]
    }
    return [lsort -integer -index 0 $boxes]
}

# Run one of the kit's device generators into a cell of the given name and
# return the rectangles of the written cell by layer
proc layout::generate {device name params} {
    box values 0 0 0 0
    magic::gencell sky130::$device generated_probe {*}$params
    set generated [instance list celldef generated_probe]
    select cell generated_probe
    delete
    select clear
    cellname rename $generated $name
    file delete -force $name.mag
    writeall force $name
    return [read_mag $name.mag]
}

# Generate a transistor cell with the kit's device generator and record its shape
proc layout::device {name device w l nf gates} {
    variable units
    set params [sky130::${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc [expr {$gates eq "top"}]
    dict set params botc [expr {$gates eq "bottom"}]
    set layers [generate $device $name $params]
    set diffusion {}
    foreach layer {ndiff pdiff ndiffc pdiffc nmos pmos} {
        if {[dict exists $layers $layer]} {
            set diffusion [concat $diffusion [dict get $layers $layer]]
        }
    }
    set metal {}
    foreach layer {metal1 viali} {
        if {[dict exists $layers $layer]} {
            set metal [concat $metal [dict get $layers $layer]]
        }
    }
    set all {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint properties labels}} {
            set all [concat $all $rects]
        }
    }
    set diff [bbox $diffusion]
    lassign $diff dx1 dy1 dx2 dy2
    set stripes {}
    set pads {}
    foreach shape [shapes $metal] {
        lassign $shape x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2}]
        if {$middle > $dy1 && $middle < $dy2} {
            lappend stripes $shape
        } else {
            lappend pads $shape
        }
    }
    if {[llength $stripes] != $nf + 1 || [llength $pads] != $nf} {
        error "device $name: found [llength $stripes] stripes and [llength $pads] gate pads for $nf fingers"
    }
    foreach pad $pads {
        if {($gates eq "top") != ([lindex $pad 1] > $dy2)} {
            error "device $name: a gate pad is not on the $gates side"
        }
    }
    set units($name) [dict create diff $diff stripes $stripes pads $pads bbox [bbox $all] gates $gates]
    return $name
}

# Look up a recorded shape of a unit cell
proc layout::unit {name key} {
    variable units
    return [dict get $units($name) $key]
}

# Map a rectangle of a cell placed with origin (x, y) and a Magic orientation
proc layout::transform {r orient x y} {
    lassign $r x1 y1 x2 y2
    switch -- $orient {
        0 {set r [list $x1 $y1 $x2 $y2]}
        90 {set r [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]}
        180 {set r [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]]}
        270 {set r [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]}
        default {error "orientation $orient is not handled"}
    }
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# Place an instance of a generated cell and return its shapes in the parent
proc layout::place {instance name x y {orient 0}} {
    variable units
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $name child 0 0 parent $x $y
    } else {
        getcell $name $orient child 0 0 parent $x $y
    }
    identify $instance
    select clear
    set placed [dict create instance $instance]
    dict for {key value} $units($name) {
        switch -- $key {
            gates {}
            stripes - pads {
                dict set placed $key [lmap r $value {transform $r $orient $x $y}]
            }
            default {
                dict set placed $key [transform $value $orient $x $y]
            }
        }
    }
    return $placed
}

# Place a row of unit cells left to right, centred on x = 0.
# Each slot is a dict with instance, cell, nets (one per stripe) and gate.
# The diffusion edge that faces the routing channel lies at y = edge.
proc layout::row {slots edge} {
    variable diff_space
    set width [expr {-$diff_space}]
    foreach slot $slots {
        lassign [unit [dict get $slot cell] diff] x1 y1 x2 y2
        incr width [expr {$x2 - $x1 + $diff_space}]
    }
    set cursor [expr {-$width / 2}]
    set placed {}
    foreach slot $slots {
        set name [dict get $slot cell]
        lassign [unit $name diff] x1 y1 x2 y2
        if {[unit $name gates] eq "top"} {
            set y [expr {$edge - $y1}]
        } else {
            set y [expr {$edge - $y2}]
        }
        set item [place [dict get $slot instance] $name [expr {$cursor - $x1}] $y]
        set item [dict merge $slot $item]
        if {[llength [dict get $item nets]] != [llength [dict get $item stripes]]} {
            error "[dict get $slot instance]: stripe nets do not match the device"
        }
        lappend placed $item
        incr cursor [expr {$x2 - $x1 + $diff_space}]
    }
    return $placed
}

# Find the centre line of a stripe
proc layout::middle {r} {
    lassign $r x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2}]
}

# Run every stripe whose net has a track in the channel down or up to it.
# Tracks is a dict of net to y. Returns a dict of net to the x of each via.
proc layout::stripes_to_tracks {items tracks} {
    set drops [dict create]
    foreach item $items {
        foreach stripe [dict get $item stripes] net [dict get $item nets] {
            if {![dict exists $tracks $net]} continue
            set y [dict get $tracks $net]
            lassign $stripe x1 y1 x2 y2
            if {$y < $y1} {
                rect metal1 $x1 $y $x2 $y2
            } else {
                rect metal1 $x1 $y1 $x2 $y
            }
            dict lappend drops $net [middle $stripe]
        }
    }
    set vias [dict create]
    dict for {net xs} $drops {
        dict set vias $net [via1_row [lsort -integer -unique $xs] [dict get $tracks $net]]
    }
    return $vias
}

# Drop via1s along a track at the given x, joining drops that stand too close
# for separate pads with metal1 and giving them one via
proc layout::via1_row {xs y} {
    variable via1_pad
    variable metal1_space
    set placed {}
    set reach {}
    foreach x $xs {
        if {$reach ne {} && $x - $reach < 2 * $via1_pad + $metal1_space} {
            rect metal1 $reach [expr {$y - $via1_pad}] $x [expr {$y + $via1_pad}]
        }
        set reach $x
        if {$placed ne {} && $x - [lindex $placed end] < 2 * $via1_pad} continue
        via1 $x $y
        lappend placed $x
    }
    return $placed
}

# Tie every stripe and gate pad of a dummy together on its gate side,
# and return the metal1 cap so that it can be joined to the rail
proc layout::dummy_cap {item} {
    variable overlap
    set stripes [dict get $item stripes]
    set pads [dict get $item pads]
    lassign [bbox $stripes] sx1 sy1 sx2 sy2
    lassign [bbox $pads] px1 py1 px2 py2
    if {$py1 > $sy2} {
        set cap [list $sx1 [expr {$sy2 - $overlap}] $sx2 $py2]
    } else {
        set cap [list $sx1 $py1 $sx2 [expr {$sy1 + $overlap}]]
    }
    rect metal1 {*}$cap
    return $cap
}

# Draw a tap ring; outer edges given, sides ring_width wide
proc layout::ring {kind x1 y1 x2 y2} {
    variable ring_width
    variable ring_contact
    variable overlap
    if {$kind eq "ptap"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring_width}]] \
        [list $x1 [expr {$y2 - $ring_width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $ring_width}] $y2] \
        [list [expr {$x2 - $ring_width}] $y1 $x2 $y2]]
    foreach side $sides {
        rect $tap {*}$side
    }

    # Contacts run along the centre of each side, clear of the corners
    set half [expr {$ring_contact / 2}]
    set inset [expr {$ring_width + 2 * $overlap}]
    set cx1 [expr {$x1 + $ring_width / 2}]
    set cx2 [expr {$x2 - $ring_width / 2}]
    set cy1 [expr {$y1 + $ring_width / 2}]
    set cy2 [expr {$y2 - $ring_width / 2}]
    set runs [list \
        [list [expr {$x1 + $inset}] [expr {$cy1 - $half}] [expr {$x2 - $inset}] [expr {$cy1 + $half}]] \
        [list [expr {$x1 + $inset}] [expr {$cy2 - $half}] [expr {$x2 - $inset}] [expr {$cy2 + $half}]] \
        [list [expr {$cx1 - $half}] [expr {$y1 + $inset}] [expr {$cx1 + $half}] [expr {$y2 - $inset}]] \
        [list [expr {$cx2 - $half}] [expr {$y1 + $inset}] [expr {$cx2 + $half}] [expr {$y2 - $inset}]]]
    foreach run $runs {
        rect $contact {*}$run
    }
    foreach side $sides {
        rect locali {*}$side
    }
    foreach run $runs {
        rect mcon {*}$run
    }
    foreach side $sides {
        rect metal1 {*}$side
    }
}

# Label a port on a metal rectangle
proc layout::pin {name index layer r class {use signal}} {
    box values {*}$r
    label $name c $layer
    # Magic's port command is only found from the global namespace
    uplevel #0 [list port make $index]
    uplevel #0 [list port class $class]
    uplevel #0 [list port use $use]
}

# Order the units of a matched pair, count of each, as ABBA groups
proc layout::pair_order {count} {
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2 == 0} {
            lappend order a b
        } else {
            lappend order b a
        }
    }
    return $order
}

# Order weighted devices in one row about a common centroid. Mirrored pairs
# spread from the centre out, and odd members sit in the middle.
proc layout::centroid_order {counts} {
    set pairs {}
    set singles {}
    set total 0
    foreach count $counts index [lsearch -all $counts *] {
        lappend pairs [expr {$count / 2}]
        if {$count % 2} {lappend singles $index}
        incr total [expr {$count / 2}]
    }
    set used [lrepeat [llength $counts] 0]
    set half {}
    for {set step 1} {$step <= $total} {incr step} {
        set best -1
        set lead 0.0
        foreach count $pairs index [lsearch -all $pairs *] {
            if {[lindex $used $index] >= $count} continue
            set due [expr {double($step) * $count / $total - [lindex $used $index]}]
            if {$best < 0 || $due > $lead + 1e-9} {
                set best $index
                set lead $due
            }
        }
        lappend half $best
        lset used $best [expr {[lindex $used $best] + 1}]
    }
    set middle {}
    foreach index $singles {
        if {[llength $middle] % 2} {
            lappend middle $index
        } else {
            set middle [linsert $middle 0 $index]
        }
    }
    return [concat [lreverse $half] $middle $half]
}

# Split a device into unit cells, giving fingers per unit and unit count.
# Matched devices need an even number of units for ABBA.
proc layout::split_fingers {fingers l {matched 1}} {
    if {$fingers == 1} {
        return {1 1}
    }
    if {$fingers % 2} {
        error "$fingers fingers: a multi-finger device needs an even count"
    }

    # Under this length the generator staggers the gate contacts top and bottom
    if {$l < 0.26} {
        return [list 1 $fingers]
    }
    if {!$matched || ($fingers / 2) % 2 == 0} {
        return [list 2 [expr {$fingers / 2}]]
    }
    return [list 1 $fingers]
}

# Name the stripe nets of a unit, source on the outer stripes.
# Single fingers alternate so that like contacts face each other across a gap.
proc layout::unit_nets {nf source drain mirror} {
    if {$nf == 1} {
        return [expr {$mirror ? [list $drain $source] : [list $source $drain]}]
    }
    set nets [list $source]
    for {set k 0} {$k < $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $source : $drain}]
    }
    return $nets
}

# Build the slots of a matched row in ABBA order, dummies at both ends
proc layout::matched_slots {cell rail count nf source drains gates} {
    set slots [list [dict create instance ${cell}_dummy_0 cell ${cell}_dummy nets [list $rail $rail] gate $rail]]
    set index 0
    foreach side [layout::pair_order $count] {
        set which [expr {$side eq "a" ? 0 : 1}]
        set mirror [expr {$index % 2}]
        lappend slots [dict create instance ${cell}_$index cell $cell \
            nets [layout::unit_nets $nf $source [lindex $drains $which] $mirror] gate [lindex $gates $which]]
        incr index
    }
    lappend slots [dict create instance ${cell}_dummy_1 cell ${cell}_dummy nets [list $rail $rail] gate $rail]
    return $slots
}

# Run a metal2 track across a ring and tie it to both sides.
# The differential tracks lie between such shields so that p and n see the same neighbours.
proc layout::tie_to_ring {y x1 x2} {
    set half [expr {$layout::ring_width / 2}]
    layout::hwire metal2 $y $layout::via1_pad $x1 $x2
    layout::via1 [expr {$x1 + $half}] $y
    layout::via1 [expr {$x2 - $half}] $y
}

# Drop the dummies of a row
proc layout::active {items} {
    return [lmap item $items {
        if {[dict get $item gate] in {vss vdd}} continue
        set item
    }]
}

# Find the horizontal extent of the diffusion in a row
proc layout::row_span {items} {
    set diffs [lmap item $items {dict get $item diff}]
    lassign [layout::bbox $diffs] x1 y1 x2 y2
    return [list $x1 $x2]
}

# Open an empty top cell and read its sizes into the caller's array size
proc layout::open_cell {top roles {keys {device l finger_w fingers instances mult}}} {
    upvar 1 size size
    drc off
    units internal
    snap internal
    load $top
    foreach role $roles {
        foreach key $keys {
            set size($role.$key) $::sizes($top.$role.$key)
        }
    }
}

# Run the gates of a matched row to their tracks and cap the dummies to the ring; return the stub positions
proc layout::gate_stubs {row ring_top track_list} {
    variable stub_half
    array set track $track_list
    set pad $layout::via1_pad
    set stubs {}
    foreach item $row {
        set gate [dict get $item gate]
        if {$gate eq "vss"} {
            lassign [dummy_cap $item] cx1 cy1 cx2 cy2
            rect metal1 $cx1 $cy2 $cx2 $ring_top
            continue
        }
        lassign [bbox [dict get $item pads]] px1 py1 px2 py2
        rect metal1 $px1 $py1 $px2 [expr {$py1 + 2 * $pad}]
        set x [expr {($px1 + $px2) / 2}]
        vwire metal1 $x $stub_half $py1 $track($gate)
        via1 $x $track($gate)
        lappend stubs $x
    }
    return $stubs
}

# Place unit cells each with its diffusion centred on the slot's x. With the
# diff anchor the diffusion edge that faces the routing channel lies at
# y = edge; with the pads anchor the outer edge of the gate pads does, so that
# devices of different widths in one row have their pads in line.
proc layout::place_row {slots edge {anchor diff}} {
    set placed {}
    foreach slot $slots {
        set name [dict get $slot cell]
        lassign [unit $name diff] x1 y1 x2 y2
        lassign [bbox [unit $name pads]] px1 py1 px2 py2
        set top [expr {[unit $name gates] eq "top"}]
        if {$anchor eq "pads"} {
            set y [expr {$edge - ($top ? $py2 : $py1)}]
        } else {
            set y [expr {$edge - ($top ? $y1 : $y2)}]
        }
        set x [expr {[dict get $slot x] - ($x1 + $x2) / 2}]
        set item [dict merge $slot [place [dict get $slot instance] $name $x $y]]
        if {[llength [dict get $item nets]] != [llength [dict get $item stripes]]} {
            error "[dict get $slot instance]: stripe nets do not match the device"
        }
        lappend placed $item
    }
    return $placed
}

# Choose for each column of a row of differential slices whether its p side
# comes first. Columns alternate out from the middle, and every column left of
# the middle is the mirror image of its partner on the right, so the p and n
# devices of the row share a centroid.
proc layout::side_order {count} {
    set middle [expr {$count / 2}]
    set sides {}
    for {set column 0} {$column < $count} {incr column} {
        set partner [expr {$count - 1 - $column}]
        if {$column >= $partner} {
            lappend sides [expr {($column - $middle) % 2 == 0}]
        } else {
            lappend sides [expr {($partner - $middle) % 2 != 0}]
        }
    }
    return $sides
}

# Run each gate pad of a row whose net has a track straight to it with a
# metal1 stub and a via. Returns a dict of net to the x of each via.
proc layout::gate_drops {items tracks} {
    variable stub_half
    variable via1_pad
    set drops [dict create]
    foreach item $items {
        set gate [dict get $item gate]
        if {![dict exists $tracks $gate]} continue
        set y [dict get $tracks $gate]
        lassign [bbox [dict get $item pads]] px1 py1 px2 py2
        if {$y > $py2} {
            rect metal1 $px1 $py1 $px2 [expr {$py1 + 2 * $via1_pad}]
            set from $py1
        } else {
            rect metal1 $px1 [expr {$py2 - 2 * $via1_pad}] $px2 $py2
            set from $py2
        }
        set x [expr {($px1 + $px2) / 2}]
        vwire metal1 $x $stub_half $from $y
        via1 $x $y
        dict lappend drops $gate $x
    }
    return $drops
}

# Join the gate pads of several devices with one metal1 strip, on the pad
# side away from the diffusion, reaching out to a via pad at x if given.
# Returns the y of the strip's centre line.
proc layout::gate_strap {items {x {}}} {
    variable via1_pad
    set pads [concat {*}[lmap item $items {dict get $item pads}]]
    lassign [bbox $pads] px1 py1 px2 py2
    set diff [dict get [lindex $items 0] diff]
    if {$x ne {}} {
        set px1 [expr {min($px1, $x - $via1_pad)}]
        set px2 [expr {max($px2, $x + $via1_pad)}]
    }
    if {$py1 > [lindex $diff 3]} {
        rect metal1 $px1 $py1 $px2 [expr {$py1 + 2 * $via1_pad}]
        return [expr {$py1 + $via1_pad}]
    }
    rect metal1 $px1 [expr {$py2 - 2 * $via1_pad}] $px2 $py2
    return [expr {$py2 - $via1_pad}]
}

# Run a metal2 track along y over the given x, with a pad's margin at the ends
proc layout::segment {y xs} {
    variable via1_pad
    variable via2_pad_x
    set margin [expr {max($via1_pad, $via2_pad_x)}]
    set xs [lsort -integer $xs]
    hwire metal2 $y $via1_pad [expr {[lindex $xs 0] - $margin}] [expr {[lindex $xs end] + $margin}]
}

# Run a metal3 riser at x through the given y, with a via2 at each
proc layout::riser {x ys} {
    variable metal3_pad
    set ys [lsort -integer $ys]
    foreach y $ys {
        via2 $x $y
    }
    vwire metal3 $x $metal3_pad [lindex $ys 0] [lindex $ys end]
}

# Lay out a node capacitor cell: its MIM array with p, n and vss ports
proc layout::node_capacitor {top} {
    open_cell $top mim {device w l units instances}
    if {[llength $size(mim.instances)] != 2} {
        error "$top.mim: expected one instance on each side, got $size(mim.instances)"
    }

    # Generate the unit and lay out the array
    mim ${top}_unit $size(mim.device) $size(mim.w) $size(mim.l)
    set ports [mim_array $top ${top}_unit $size(mim.units)]

    # Label the ports
    pin p 1 metal3 [dict get $ports a] inout
    pin n 2 metal3 [dict get $ports b] inout
    pin vss 3 metal3 [dict get $ports vss] inout ground
}

# Write the top cell as GDS
proc layout::write_gds {top path} {
    select top cell
    file mkdir [file dirname $path]
    gds write $path
    note "wrote $path"
}

# Generate a MIM capacitor unit and record its cap layer, its top plate,
# its bottom plate and the bottom plate's contact up to the top metal
proc layout::mim {name device w l} {
    variable units
    set params [sky130::${device}_defaults]
    dict set params w $w
    dict set params l $l
    set layers [generate $device $name $params]
    foreach layer {mimcap mimcapcontact metal3 metal4 via3} {
        if {![dict exists $layers $layer]} {
            error "MIM $name: the generator drew no $layer"
        }
    }
    set cap [bbox [concat [dict get $layers mimcap] [dict get $layers mimcapcontact]]]
    set plate [bbox [concat [dict get $layers mimcap] [dict get $layers mimcapcontact] \
        [dict get $layers metal3] [dict get $layers via3]]]

    # Split the top metal into the plate over the cap and the contact beside it
    lassign $cap cx1 cy1 cx2 cy2
    set tops {}
    set contacts {}
    foreach shape [shapes [concat [dict get $layers metal4] [dict get $layers mimcapcontact] \
            [dict get $layers via3]]] {
        lassign $shape x1 y1 x2 y2
        if {$x1 < $cx2 && $x2 > $cx1 && $y1 < $cy2 && $y2 > $cy1} {
            lappend tops $shape
        } else {
            lappend contacts $shape
        }
    }
    if {[llength $tops] != 1 || [llength $contacts] != 1} {
        error "MIM $name: found [llength $tops] top plates and [llength $contacts] bottom contacts"
    }
    set all {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint properties labels}} {
            set all [concat $all $rects]
        }
    }
    set units($name) [dict create cap $cap top [lindex $tops 0] contact [lindex $contacts 0] \
        plate $plate bbox [bbox $all]]
    return $name
}

# Drop a via3 array over a rectangle with its metal3 and metal4 pads
proc layout::via3 {x1 y1 x2 y2} {
    variable via3_margin
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + $via3_margin}] [expr {$y1 + $via3_margin}] \
        [expr {$x2 - $via3_margin}] [expr {$y2 - $via3_margin}]
}

# Order the units of a differential capacitor, count on each side, for the
# bottom row; the top row takes the other side at each place, so every column
# holds one unit of each side and an even count is common-centroid
proc layout::mim_order {count} {
    if {$count % 2 == 0} {
        return [pair_order [expr {$count / 2}]]
    }
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        lappend order [expr {$k % 2 ? "b" : "a"}]
    }
    return $order
}

# Lay out two rows of MIM units about a channel that holds the metal3 buses of
# the two sides, with the lower left corner of the cell at the origin.
# The bottom plates of a row abut into one metal3 sheet on vss, and the rows
# are joined through the bottom plate contacts. Returns the port rectangles.
proc layout::mim_array {top unit count} {
    variable mim_clear
    variable bus_width
    variable bus_space
    variable tab_width
    variable overlap
    variable via1_pad
    set rail [um 0.8]
    lassign [unit $unit plate] px1 py1 px2 py2
    lassign [unit $unit cap] cx1 cy1 cx2 cy2
    set pitch [expr {$px2 - $px1}]
    set half [expr {$bus_width / 2}]
    set tab_offset [expr {$tab_width / 2 + [um 0.5]}]

    # Stack the rows and the channel
    set row_y(0) [expr {$rail - $py1}]
    set bus(a) [expr {$row_y(0) + $cy2 + $mim_clear + $half}]
    set bus(b) [expr {$bus(a) + $bus_width + $bus_space}]
    set row_y(1) [expr {$bus(b) + $half + $mim_clear - $cy1}]
    set width [expr {$count * $pitch}]
    set height [expr {$row_y(1) + $py2}]

    # Place the units and run a tab from each top plate to its bus. The two
    # tabs of a column stand apart, the bottom row's left of the middle.
    set order(0) [mim_order $count]
    set order(1) [lmap side $order(0) {expr {$side eq "a" ? "b" : "a"}}]
    set reach 0
    set index 0
    foreach row {0 1} {
        foreach side $order($row) column [lsearch -all $order($row) *] {
            set x [expr {$column * $pitch - $px1}]
            set item [place ${top}_unit_$index $unit $x $row_y($row)]
            incr index
            set contact($row,$column) [dict get $item contact]
            lassign [dict get $item top] tx1 ty1 tx2 ty2
            set middle [expr {($tx1 + $tx2) / 2 + ($row ? $tab_offset : -$tab_offset)}]
            set x1 [expr {$middle - $tab_width / 2}]
            set x2 [expr {$middle + $tab_width / 2}]
            set y1 [expr {$bus($side) - $half}]
            set y2 [expr {$bus($side) + $half}]
            if {$row == 0} {
                rect metal4 $x1 [expr {$ty2 - $overlap}] $x2 $y2
            } else {
                rect metal4 $x1 $y1 $x2 [expr {$ty1 + $overlap}]
            }
            via3 $x1 $y1 $x2 $y2
            set reach [expr {max($reach, $x2)}]
        }
    }

    # Join the rows through the bottom plate contacts across the channel
    for {set column 0} {$column < $count} {incr column} {
        lassign $contact(0,$column) x1 y1 x2 y2
        rect metal4 $x1 $y2 $x2 [lindex $contact(1,$column) 1]
    }

    # Draw the buses and the ground rail
    foreach side {a b} {
        hwire metal3 $bus($side) $half 0 $reach
    }
    rect metal3 0 0 $width $rail
    note "MIM rows $order(0) / $order(1), cell [expr {$width / 200.0}] x [expr {$height / 200.0}] um"

    set edge [expr {2 * $via1_pad}]
    return [dict create \
        a [list 0 [expr {$bus(a) - $half}] $edge [expr {$bus(a) + $half}]] \
        b [list 0 [expr {$bus(b) - $half}] $edge [expr {$bus(b) + $half}]] \
        vss [list 0 0 $width $rail]]
}

# Set the spacings that every cell uses, in internal units, in the caller
proc layout::spacings {} {
    uplevel 1 {
        set pitch $layout::track_pitch
        set pad $layout::via1_pad
        set ring $layout::ring_width
        set rail [layout::um 0.8]
        set clear [layout::um 0.35]
        set tap_gap [layout::um 0.4]
        set well_gap [layout::um 0.6]
        set well_over [layout::um 0.2]
        set pad_gap [layout::um 0.3]

        # The tap implant reaches 0.125 um past a ring, so the cell edge lies 0.13 um out
        set implant [layout::um 0.13]
    }
}

# Lay out a differential transconductor: the NMOS pair over its tail inside a
# p+ ring on vss, and the PMOS loads in an n-well ring on vdd above. A cell that
# sizes a neutral role also gets always-off devices with source and drain on the
# crossed output, in the pair row on both sides of the pair.
proc layout::transconductor {top} {
    set neutral [info exists ::sizes($top.neutral.device)]
    set roles [expr {$neutral ? {pair tail load neutral} : {pair tail load}}]

    # Read the sizes
    layout::open_cell $top $roles
    foreach role $roles {
        if {[lsort -unique $size($role.mult)] ne "1"} {
            error "$top.$role: only one copy of each instance is drawn, got mult $size($role.mult)"
        }
    }
    if {[llength $size(pair.instances)] != 2 || [llength $size(load.instances)] != 2 \
            || [llength $size(tail.instances)] != 1} {
        error "$top: expected two pair, two load and one tail instances"
    }
    if {$neutral && [llength $size(neutral.instances)] != 2} {
        error "$top: expected two neutralisation instances"
    }

    # Generate the unit cells
    lassign [layout::split_fingers $size(pair.fingers) $size(pair.l)] pair_nf pair_count
    lassign [layout::split_fingers $size(load.fingers) $size(load.l)] load_nf load_count
    lassign [layout::split_fingers $size(tail.fingers) $size(tail.l) 0] tail_nf tail_count
    set units [list pair $pair_nf top tail $tail_nf bottom load $load_nf bottom]
    if {$neutral} {
        lassign [layout::split_fingers $size(neutral.fingers) $size(neutral.l)] neutral_nf neutral_count
        lappend units neutral $neutral_nf top
    }
    foreach {role nf gates} $units {
        layout::device ${top}_$role $size($role.device) $size($role.finger_w) $size($role.l) $nf $gates
        layout::device ${top}_${role}_dummy $size($role.device) $size($role.finger_w) $size($role.l) 1 $gates
    }
    layout::note "units: pair ${pair_count}x$pair_nf, tail ${tail_count}x$tail_nf, load ${load_count}x$load_nf fingers"
    if {$neutral} {
        layout::note "units: neutralisation ${neutral_count}x$neutral_nf fingers"
    }

    # Set spacings in internal units
    layout::spacings

    # Place the tail row above the ground rail, gates down
    set tail_unit ${top}_tail
    lassign [layout::unit $tail_unit diff] dx1 dy1 dx2 dy2
    set pad_y1 [lindex [lindex [layout::unit $tail_unit pads] 0] 1]
    set tail_edge [expr {$rail + $pad_gap + $dy2 - $pad_y1}]
    set slots [list [dict create instance ${tail_unit}_dummy_0 cell ${tail_unit}_dummy nets {vss vss} gate vss]]
    for {set k 0} {$k < $tail_count} {incr k} {
        lappend slots [dict create instance ${tail_unit}_$k cell $tail_unit \
            nets [layout::unit_nets $tail_nf vss tail 0] gate vtail]
    }
    lappend slots [dict create instance ${tail_unit}_dummy_1 cell ${tail_unit}_dummy nets {vss vss} gate vss]
    set tail_row [layout::row $slots $tail_edge]

    # Stack the channel tracks between the tail and pair rows
    set track(vss) [expr {$tail_edge + $clear}]
    set track(tail) [expr {$track(vss) + $pitch}]
    set shield(lower) [expr {$track(tail) + $pitch}]
    set track(outp) [expr {$shield(lower) + $pitch}]
    set track(outn) [expr {$track(outp) + $pitch}]
    set shield(pair) [expr {$track(outn) + $pitch}]
    set pair_edge [expr {$shield(pair) + $clear}]

    # Place the pair row, gates up, ABBA with dummies
    set slots [layout::matched_slots ${top}_pair vss $pair_count $pair_nf tail {outp outn} {inp inn}]

    # Flank the pair with the neutralisation units, mirrored so that each side
    # has its centroid in the middle, and end the row with their own dummies.
    # Each unit has its gate on one input and every stripe on the other output.
    if {$neutral} {
        set cell ${top}_neutral
        set order [lrange [layout::pair_order $neutral_count] 0 [expr {$neutral_count - 1}]]
        set left [list [dict create instance ${cell}_dummy_0 cell ${cell}_dummy nets {vss vss} gate vss]]
        set right {}
        foreach side $order index [lsearch -all $order *] {
            lassign [expr {$side eq "a" ? {outn inp} : {outp inn}}] net gate
            set nets [lrepeat [expr {$neutral_nf + 1}] $net]
            lappend left [dict create instance ${cell}_$index cell $cell nets $nets gate $gate]
            set right [linsert $right 0 [dict create instance ${cell}_[expr {2 * $neutral_count - 1 - $index}] \
                cell $cell nets $nets gate $gate]]
        }
        lappend right [dict create instance ${cell}_dummy_1 cell ${cell}_dummy nets {vss vss} gate vss]
        set slots [concat $left $slots $right]
    }
    set pair_row [layout::row $slots $pair_edge]

    # Stack the input tracks above the highest gate pads, between shields
    set pad_bottoms [lmap item $pair_row {lindex [layout::bbox [dict get $item pads]] 1}]
    set strip_top [expr {[tcl::mathfunc::max {*}$pad_bottoms] + 2 * $pad}]
    set shield(gate) [expr {$strip_top + $clear}]
    set track(inp) [expr {$shield(gate) + $pitch}]
    set track(inn) [expr {$track(inp) + $pitch}]
    set shield(input) [expr {$track(inn) + $pitch}]
    set pring_y2 [expr {$shield(input) + $pad + $clear + $ring}]

    # Place the load row inside the n-well, gates down
    set nwell_y1 [expr {$pring_y2 + $well_gap}]
    set nring_y1 [expr {$nwell_y1 + $well_over}]
    set load_unit ${top}_load
    lassign [layout::unit $load_unit diff] dx1 dy1 dx2 dy2
    set pad_y1 [lindex [lindex [layout::unit $load_unit pads] 0] 1]
    set load_edge [expr {$nring_y1 + $ring + $pad_gap + $dy2 - $pad_y1}]
    set load_row [layout::row [layout::matched_slots $load_unit vdd $load_count $load_nf vdd {outp outn} {vload vload}] $load_edge]

    # Stack the output tracks and the supply rail above the loads
    set shield(load) [expr {$load_edge + $clear}]
    set upper(outp) [expr {$shield(load) + $pitch}]
    set upper(outn) [expr {$upper(outp) + $pitch}]
    set shield(upper) [expr {$upper(outn) + $pitch}]
    set vdd_y1 [expr {$shield(upper) + $pad + $clear}]
    set vdd_y2 [expr {$vdd_y1 + $rail}]
    set nring_y2 [expr {$vdd_y2 - $well_over}]

    # Size the rings from the rows
    lassign [layout::row_span [concat $tail_row $pair_row]] nx1 nx2
    set pring_x1 [expr {$nx1 - $tap_gap - $ring}]
    set pring_x2 [expr {$nx2 + $tap_gap + $ring}]
    lassign [layout::row_span $load_row] lx1 lx2
    set nring_x1 [expr {$lx1 - $tap_gap - $ring}]
    set nring_x2 [expr {$lx2 + $tap_gap + $ring}]
    set xmin [expr {min($pring_x1 - $implant, $nring_x1 - $well_over)}]
    set xmax [expr {max($pring_x2 + $implant, $nring_x2 + $well_over)}]
    set pring_y1 [expr {($rail - $ring) / 2}]

    # Draw the guard rings, well and rails
    layout::ring ptap $pring_x1 $pring_y1 $pring_x2 $pring_y2
    layout::ring ntap $nring_x1 $nring_y1 $nring_x2 $nring_y2
    layout::rect nwell [expr {$nring_x1 - $well_over}] $nwell_y1 [expr {$nring_x2 + $well_over}] $vdd_y2
    layout::rails $xmin $xmax $rail $vdd_y1 $vdd_y2

    # Wire the tail row
    set active {}
    foreach item $tail_row {
        if {[dict get $item gate] eq "vss"} {
            lassign [layout::dummy_cap $item] cx1 cy1 cx2 cy2
            layout::rect metal1 $cx1 [expr {$rail - $layout::overlap}] $cx2 $cy1
        } else {
            lappend active {*}[dict get $item pads]
        }
    }
    lassign [layout::bbox $active] gx1 gy1 gx2 gy2
    set vtail_y [expr {$gy2 - $pad}]
    layout::rect metal1 $gx1 [expr {$gy2 - 2 * $pad}] $gx2 $gy2
    layout::via1 [expr {$gx1 + $pad}] $vtail_y
    layout::hwire metal2 $vtail_y $pad $xmin [expr {$gx1 + 2 * $pad}]

    # Wire the channel below the pair
    set lower [dict create vss $track(vss) tail $track(tail) outp $track(outp) outn $track(outn)]
    set vias [layout::stripes_to_tracks [layout::active [concat $tail_row $pair_row]] $lower]
    set via_x [concat {*}[dict values $vias]]
    set xv [layout::um 0.6]
    set left [expr {min([tcl::mathfunc::min {*}$via_x], -$xv) - $pitch}]
    set right [expr {max([tcl::mathfunc::max {*}$via_x], $xv) + $pitch}]
    foreach y [list $track(vss) $shield(lower) $shield(pair) $shield(gate) $shield(input)] {
        layout::tie_to_ring $y $pring_x1 $pring_x2
    }
    foreach y [list $shield(load) $shield(upper)] {
        layout::tie_to_ring $y $nring_x1 $nring_x2
    }
    layout::hwire metal2 $track(tail) $pad $left $right
    layout::hwire metal2 $track(outp) $pad $left $xmax
    layout::hwire metal2 $track(outn) $pad $left $xmax

    # Run the pair gates to the input tracks and the dummies to the ring
    set stubs [layout::gate_stubs $pair_row [expr {$pring_y2 - $ring / 2}] [array get track]]
    set reach [expr {[tcl::mathfunc::max {*}$stubs] + $pitch}]
    layout::hwire metal2 $track(inp) $pad $xmin $reach
    layout::hwire metal2 $track(inn) $pad $xmin $reach

    # Wire the load row
    set active {}
    foreach item $load_row {
        if {[dict get $item gate] eq "vdd"} {
            lassign [layout::dummy_cap $item] cx1 cy1 cx2 cy2
            layout::rect metal1 $cx1 [expr {$nring_y1 + $ring / 2}] $cx2 $cy1
        } else {
            lappend active {*}[dict get $item pads]
        }
        foreach stripe [dict get $item stripes] net [dict get $item nets] {
            if {$net eq "vdd"} {
                lassign $stripe sx1 sy1 sx2 sy2
                layout::rect metal1 $sx1 $sy2 $sx2 [expr {$vdd_y1 + $layout::overlap}]
            }
        }
    }
    lassign [layout::bbox $active] gx1 gy1 gx2 gy2
    set vload_y [expr {$gy2 - $pad}]
    layout::rect metal1 $gx1 [expr {$gy2 - 2 * $pad}] $gx2 $gy2
    layout::via1 [expr {$gx1 + $pad}] $vload_y
    layout::hwire metal2 $vload_y $pad $xmin [expr {$gx1 + 2 * $pad}]
    set vias [layout::stripes_to_tracks [layout::active $load_row] [array get upper]]
    set via_x [concat {*}[dict values $vias]]
    set uleft [expr {min([tcl::mathfunc::min {*}$via_x], -$xv) - $pitch}]
    set uright [expr {max([tcl::mathfunc::max {*}$via_x], $xv) + $pitch}]
    layout::hwire metal2 $upper(outp) $pad $uleft $uright
    layout::hwire metal2 $upper(outn) $pad $uleft $uright

    # Join the output tracks with metal3 risers mirrored about the centre
    foreach {net x} [list outp [expr {-$xv}] outn $xv] {
        layout::via2 $x $track($net)
        layout::via2 $x $upper($net)
        layout::vwire metal3 $x $layout::metal3_pad $track($net) $upper($net)
    }

    # Label the ports
    layout::edge_pins [list inp $track(inp) left input inn $track(inn) left input \
        outp $track(outp) right output outn $track(outn) right output \
        vtail $vtail_y left input vload $vload_y left input] $xmin $xmax $rail $vdd_y1 $vdd_y2
}

# Label signal ports on metal2 stubs at the cell's left or right edge, in order, then the vdd and vss rails.
# Ports is a list of name, y, side and class.
proc layout::edge_pins {ports xmin xmax rail vdd_y1 vdd_y2} {
    variable via1_pad
    set pad $via1_pad
    set edge [expr {2 * $pad}]
    set index 0
    foreach {name y side class} $ports {
        if {$side eq "left"} {
            set r [list $xmin [expr {$y - $pad}] [expr {$xmin + $edge}] [expr {$y + $pad}]]
        } else {
            set r [list [expr {$xmax - $edge}] [expr {$y - $pad}] $xmax [expr {$y + $pad}]]
        }
        pin $name [incr index] metal2 $r $class
    }
    pin vdd [incr index] metal1 [list $xmin $vdd_y1 $xmax $vdd_y2] inout power
    pin vss [incr index] metal1 [list $xmin 0 $xmax $rail] inout ground
}

# Set the x of each slot so that the diffusions run left to right from x,
# diff_space apart. Returns the slots and the right edge of the last diffusion.
proc layout::pack {slots x} {
    variable diff_space
    set packed {}
    foreach slot $slots {
        lassign [unit [dict get $slot cell] diff] x1 y1 x2 y2
        dict set slot x [expr {$x + ($x2 - $x1) / 2}]
        lappend packed $slot
        set x [expr {$x + $x2 - $x1 + $diff_space}]
    }
    return [list $packed [expr {$x - $diff_space}]]
}

# Generate a poly resistor with the kit's device generator, without its own
# guard ring, and record its body and the metal1 of its two heads. The
# generator draws the body upright, so low is the bottom head and high the top.
proc layout::resistor {name device w l} {
    variable units
    set params [sky130::${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    set layers [generate $device $name $params]
    set body {}
    set metal {}
    set all {}
    dict for {layer rects} $layers {
        if {$layer in {checkpaint properties labels}} continue
        set all [concat $all $rects]
        if {[string match *res $layer]} {
            set body [concat $body $rects]
        }
        if {$layer in {metal1 viali}} {
            set metal [concat $metal $rects]
        }
    }
    set heads [lsort -integer -index 1 [shapes $metal]]
    if {$body eq {} || [llength $heads] != 2} {
        error "resistor $name: found [llength $heads] heads and [llength $body] body rectangles"
    }
    set units($name) [dict create body [bbox $body] low [lindex $heads 0] high [lindex $heads 1] \
        bbox [bbox $all]]
    return $name
}

# Generate a varactor unit with the kit's device generator, its gate contact on
# top and no guard ring, and record its gate, diffusion, poly, gate pad and the
# metal1 shield that joins its well contacts over the gate
proc layout::varactor {name device w l} {
    variable units
    set params [sky130::${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    dict set params topc 1
    dict set params botc 0
    set layers [generate $device $name $params]
    foreach layer {varactor nsubdiff poly metal1 nwell} {
        if {![dict exists $layers $layer]} {
            error "varactor $name: the generator drew no $layer"
        }
    }
    set gate [bbox [dict get $layers varactor]]
    set metal [dict get $layers metal1]
    if {[dict exists $layers viali]} {
        set metal [concat $metal [dict get $layers viali]]
    }
    set pads {}
    set shields {}
    foreach shape [shapes $metal] {
        lassign $shape x1 y1 x2 y2
        if {$y1 > [lindex $gate 3]} {
            lappend pads $shape
        } else {
            lappend shields $shape
        }
    }
    if {[llength $pads] != 1 || [llength $shields] != 1} {
        error "varactor $name: found [llength $pads] gate pads and [llength $shields] shields"
    }
    set diffusion [dict get $layers nsubdiff]
    if {[dict exists $layers nsubdiffcont]} {
        set diffusion [concat $diffusion [dict get $layers nsubdiffcont]]
    }
    set all {}
    dict for {layer rects} $layers {
        if {$layer ni {checkpaint properties labels}} {
            set all [concat $all $rects]
        }
    }
    set units($name) [dict create gate $gate pad [lindex $pads 0] shield [lindex $shields 0] \
        diff [bbox $diffusion] poly [bbox [dict get $layers poly]] nwell [bbox [dict get $layers nwell]] \
        bbox [bbox $all]]
    return $name
}

# Draw the ground rail at the bottom and the supply rail at the top of a cell
proc layout::rails {xmin xmax rail vdd_y1 vdd_y2} {
    rect metal1 $xmin 0 $xmax $rail
    rect metal1 $xmin $vdd_y1 $xmax $vdd_y2
    note "rings placed, cell [expr {($xmax - $xmin) / 200.0}] x [expr {$vdd_y2 / 200.0}] um"
}

# Place a unit cell turned by orient with the lower left corner of its
# bounding box at (x, y), and return its shapes in the parent
proc layout::place_corner {instance name x y {orient 0}} {
    lassign [transform [unit $name bbox] $orient 0 0] x1 y1 x2 y2
    return [place $instance $name [expr {$x - $x1}] [expr {$y - $y1}] $orient]
}

# Sort the stripes of a placed unit by x, or by y for a unit turned on its side
proc layout::sorted_stripes {item {axis x}} {
    set index [expr {$axis eq "x" ? 0 : 1}]
    return [lsort -integer -index $index [dict get $item stripes]]
}

# Take a MIM top plate down to metal2 at x: a metal4 tab from the plate's
# upper edge to a via3 and a via2 whose metal3 keeps mim_clear from the cap.
# Returns the y of the via2 and the top of the stack.
proc layout::plate_tap {x plate_y2 cap_y2} {
    variable mim_clear
    variable metal3_pad
    variable via1_pad
    variable overlap
    set half [um 0.3]
    set y [expr {$cap_y2 + $mim_clear + $metal3_pad + $overlap}]
    set top [expr {$y + $via1_pad + 2 * $half}]
    rect metal4 [expr {$x - $half}] [expr {$plate_y2 - $overlap}] [expr {$x + $half}] $top
    via2 $x $y
    via3 [expr {$x - $half}] [expr {$y + $via1_pad}] [expr {$x + $half}] $top
    rect metal3 [expr {$x - $half}] [expr {$y - $metal3_pad}] [expr {$x + $half}] $top
    return [list $y $top]
}

# Read signed-off cells from their GDS as read-only subcells, so that the
# level above writes them back exactly as they were checked
proc layout::read_cells {folder cells} {
    gds readonly true
    foreach cell $cells {
        gds read [file join $folder $cell.gds]
    }
}

# Find the bounding box of a cell turned by orient about its origin
proc layout::cell_extent {name orient} {
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent 0 0
    identify extent_probe
    select cell extent_probe
    set extent [box values]
    delete
    select clear
    return $extent
}

# Place an instance of a cell turned by orient (0, 90, 180, 270, h or v)
# with the lower left corner of its bounding box at (x, y). Returns the
# orientation, the offset that the cell's origin moves to, and the size.
proc layout::place_cell {instance name x y orient} {
    lassign [cell_extent $name $orient] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent $dx $dy
    identify $instance
    select clear
    return [list $orient $dx $dy [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Map a point of a cell placed by place_cell into the parent
proc layout::map_point {placed px py} {
    lassign $placed orient dx dy
    switch -- $orient {
        0 {set p [list $px $py]}
        h {set p [list [expr {-$px}] $py]}
        v {set p [list $px [expr {-$py}]]}
        180 {set p [list [expr {-$px}] [expr {-$py}]]}
        90 {set p [list $py [expr {-$px}]]}
        270 {set p [list [expr {-$py}] $px]}
        default {error "orientation $orient is not handled"}
    }
    lassign $p x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Stack vias from metal1 up to metal5 at (x, y), with a pad on every metal
proc layout::stack_to_metal5 {x y} {
    via1 $x $y
    via2 $x $y
    foreach {layer size} {metal3 0.5 via3 0.4 metal4 1.18 via4 1.18 metal5 1.6} {
        set half [expr {[um $size] / 2}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
