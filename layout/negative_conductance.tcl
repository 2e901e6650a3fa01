# Negative conductance layout

set root [file normalize [file join [file dirname [info script]] ..]]
set top negative_conductance

if {[catch {
    source [file join $root layout common.tcl]
    source [file join $root build layout sizes.tcl]

    # Read the sizes
    layout::open_cell $top {pair switch source}
    if {[lsort -unique $size(pair.mult)] ne "1" || [llength $size(pair.instances)] != 2} {
        error "$top.pair: expected two instances of one copy each"
    }
    if {$size(switch.mult) ne $size(source.mult)} {
        error "$top: switch copies $size(switch.mult) and source copies $size(source.mult) differ"
    }
    foreach role {switch source} {
        if {$size($role.fingers) != 1} {
            error "$top.$role: the DAC columns hold single-finger devices, got $size($role.fingers) fingers"
        }
    }
    set bits [llength $size(switch.mult)]

    # Generate the unit cells
    lassign [layout::split_fingers $size(pair.fingers) $size(pair.l)] pair_nf pair_count
    layout::device ${top}_pair $size(pair.device) $size(pair.finger_w) $size(pair.l) $pair_nf top
    layout::device ${top}_pair_dummy $size(pair.device) $size(pair.finger_w) $size(pair.l) 1 top
    layout::device ${top}_switch $size(switch.device) $size(switch.finger_w) $size(switch.l) 1 top
    layout::device ${top}_source $size(source.device) $size(source.finger_w) $size(source.l) 1 top

    # Order the DAC columns about a common centroid, one dummy column at each end
    set order [layout::centroid_order $size(switch.mult)]
    set columns [concat dummy $order dummy]
    set count [llength $columns]
    layout::note "pair ${pair_count}x$pair_nf fingers, DAC columns: $columns"

    # Set spacings in internal units
    layout::spacings
    set link_gap [layout::um 0.3]
    set pring_y1 [expr {($rail - $ring) / 2}]

    # Place the sources on their side so that the long gates run up the columns.
    # Rotated by 90 the gate pad faces right and the two contacts lie at top and bottom.
    set source ${top}_source
    lassign [layout::transform [layout::unit $source bbox] 90 0 0] bx1 by1 bx2 by2
    lassign [layout::transform [layout::unit $source diff] 90 0 0] sx1 sy1 sx2 sy2
    lassign [layout::unit ${top}_switch diff] wx1 wy1 wx2 wy2
    set column_pitch [expr {max($bx2 - $bx1 + [layout::um 0.25], $wx2 - $wx1 + $layout::diff_space)}]
    set source_y [expr {$pring_y1 + $ring + $tap_gap - $sy1}]
    set sources {}
    for {set c 0} {$c < $count} {incr c} {
        set x [expr {($c - $count / 2) * $column_pitch - ($sx1 + $sx2) / 2}]
        lappend sources [layout::place ${source}_$c $source $x $source_y 90]
    }

    # Split the rotated stripes into bottom and top
    proc ends {item} {
        set stripes [lsort -integer -index 1 [dict get $item stripes]]
        return [list [lindex $stripes 0] [lindex $stripes end]]
    }

    # Stack the channel tracks between the sources and the switches
    lassign [ends [lindex $sources 0]] bottom upper
    set track(s0) [expr {[lindex $upper 3] + $link_gap}]
    for {set k 1} {$k < $bits} {incr k} {
        set track(s$k) [expr {$track(s[expr {$k - 1}]) + $pitch}]
    }
    set track(tail) [expr {$track(s[expr {$bits - 1}]) + $pitch}]
    set switch_edge [expr {$track(tail) + $clear}]

    # Place one switch above each source
    set switch ${top}_switch
    set switches {}
    for {set c 0} {$c < $count} {incr c} {
        set x [expr {($c - $count / 2) * $column_pitch - ($wx1 + $wx2) / 2}]
        lappend switches [layout::place ${switch}_$c $switch $x [expr {$switch_edge - $wy1}]]
    }

    # Stack the code tracks above the switches, then the pair channel
    set pad_top [lindex [lindex [layout::unit $switch pads] 0] 3]
    set track(q0) [expr {$switch_edge - $wy1 + $pad_top + $link_gap}]
    for {set k 1} {$k < $bits} {incr k} {
        set track(q$k) [expr {$track(q[expr {$k - 1}]) + $pitch}]
    }
    set track(pair_tail) [expr {$track(q[expr {$bits - 1}]) + $pitch}]
    set shield(tail) [expr {$track(pair_tail) + $pitch}]
    set track(outn) [expr {$shield(tail) + $pitch}]
    set track(outp) [expr {$track(outn) + $pitch}]
    set shield(pair) [expr {$track(outp) + $pitch}]
    set pair_edge [expr {$shield(pair) + $clear}]

    # Place the cross-coupled pair, ABBA with dummies, and stack its gate tracks.
    # Each gate takes the other drain.
    set pair_row [layout::row [layout::matched_slots ${top}_pair vss $pair_count $pair_nf tail \
        {outp outn} {gate_outn gate_outp}] $pair_edge]
    set pair_pad_y1 [lindex [layout::bbox [concat {*}[lmap item $pair_row {dict get $item pads}]]] 1]
    set shield(gate) [expr {$pair_pad_y1 + 2 * $pad + $clear}]
    set track(gate_outn) [expr {$shield(gate) + $pitch}]
    set track(gate_outp) [expr {$track(gate_outn) + $pitch}]
    set shield(top) [expr {$track(gate_outp) + $pitch}]
    set pring_y2 [expr {$shield(top) + $pad + $clear + $ring}]

    # Draw the guard ring and ground rail
    set extents [list]
    foreach item [concat $sources $switches $pair_row] {
        lappend extents [dict get $item bbox]
    }
    lassign [layout::bbox $extents] ex1 ey1 ex2 ey2
    lassign [layout::row_span $pair_row] rx1 rx2
    set cross_left [expr {$rx1 - $tap_gap}]
    set cross_right [expr {$rx2 + $tap_gap}]
    set ring_x1 [expr {min($ex1 - $tap_gap, $cross_left - $pad - $clear) - $ring}]
    set ring_x2 [expr {max($ex2 + $tap_gap, $cross_right + $pad + $clear) + $ring}]
    set xmin [expr {$ring_x1 - $implant}]
    set xmax [expr {$ring_x2 + $implant}]
    layout::ring ptap $ring_x1 $pring_y1 $ring_x2 $pring_y2
    layout::rect metal1 $xmin 0 $xmax $rail
    layout::note "ring placed, cell [expr {($xmax - $xmin) / 200.0}] x [expr {($pring_y2 + $implant) / 200.0}] um"

    # Wire the source columns
    set line_x1 {}
    set line_x2 {}
    foreach item $sources bit $columns {
        lassign [ends $item] bottom upper
        lassign [layout::bbox [dict get $item pads]] px1 py1 px2 py2
        lassign $bottom low_x1 low_y1 low_x2 low_y2
        layout::rect metal1 $low_x1 [expr {$rail - $layout::overlap}] $low_x2 $low_y2
        if {$bit eq "dummy"} {
            set tie [expr {2 * $layout::overlap}]
            lassign $upper high_x1 high_y1 high_x2 high_y2
            layout::rect metal1 [expr {$high_x2 - $tie}] [expr {$py2 - $tie}] $px2 $high_y2
            layout::rect metal1 [expr {$low_x2 - $tie}] $low_y1 $px2 [expr {$py1 + $tie}]
            continue
        }
        if {$line_x1 eq {}} {
            set line_x1 [lindex [dict get $item diff] 0]
        }
        set line_x2 $px2
    }
    set qbias_y [expr {([lindex $upper 1] + [lindex $bottom 3]) / 2}]
    layout::hwire metal1 $qbias_y $pad $line_x1 $line_x2
    layout::via1 [expr {$line_x1 + $pad}] $qbias_y
    layout::hwire metal2 $qbias_y $pad $xmin [expr {$line_x1 + 2 * $pad}]

    # Wire the switch columns. The left contact meets the source, the right one the tail.
    set drops [dict create]
    foreach item $switches source_item $sources bit $columns {
        lassign [dict get $item stripes] left right
        lassign [ends $source_item] bottom upper
        lassign $upper ux1 uy1 ux2 uy2
        set links [expr {$bit eq "dummy" ? [list $left $right] : [list $left]}]
        foreach stripe $links {
            lassign $stripe lx1 ly1 lx2 ly2
            layout::rect metal1 $lx1 $uy1 $lx2 $ly1
            layout::rect metal1 [expr {min($lx1, $ux1)}] $uy1 [expr {max($lx2, $ux2)}] $uy2
        }
        if {$bit eq "dummy"} {
            layout::dummy_cap $item
            continue
        }
        dict lappend drops s$bit [layout::middle $left]
        lassign $right rx1 ry1 rx2 ry2
        layout::rect metal1 $rx1 $track(tail) $rx2 $ry1
        dict lappend drops tail [layout::middle $right]

        # Run the gate up to its code track
        lassign [lindex [dict get $item pads] 0] px1 py1 px2 py2
        set x [expr {($px1 + $px2) / 2}]
        layout::vwire metal1 $x $layout::stub_half $py1 $track(q$bit)
        dict lappend drops q$bit $x
    }
    set xt [expr {$column_pitch / 2}]
    dict for {net xs} $drops {
        set xs [lsort -integer $xs]
        layout::via1_row $xs $track($net)
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$net eq "tail"} {
            set x1 [expr {min($x1, -$xt)}]
            set x2 [expr {max($x2, $xt)}]
        }
        set x1 [expr {[string match q* $net] ? $xmin : $x1 - $pad}]
        layout::hwire metal2 $track($net) $pad $x1 [expr {$x2 + $pad}]
    }

    # Wire the pair channel and gate tracks
    set vias [layout::stripes_to_tracks [layout::active $pair_row] \
        [dict create tail $track(pair_tail) outp $track(outp) outn $track(outn)]]
    set tail_x [dict get $vias tail]
    set x1 [expr {min([tcl::mathfunc::min {*}$tail_x], -$xt) - $pitch}]
    set x2 [expr {max([tcl::mathfunc::max {*}$tail_x], $xt) + $pitch}]
    layout::hwire metal2 $track(pair_tail) $pad $x1 $x2
    foreach y [list $shield(tail) $shield(pair) $shield(gate) $shield(top)] {
        layout::tie_to_ring $y $ring_x1 $ring_x2
    }
    layout::gate_stubs $pair_row [expr {$pring_y2 - $ring / 2}] [array get track]
    foreach net {outp outn gate_outp gate_outn} {
        set x2 [expr {[string match gate* $net] ? $cross_right + $pitch : $xmax}]
        layout::hwire metal2 $track($net) $pad [expr {$cross_left - $pitch}] $x2
    }

    # Cross-couple with mirrored risers at both sides of the pair
    foreach {net x} [list outp $cross_left outn $cross_right] {
        layout::vwire metal1 $x $layout::stub_half $track($net) $track(gate_$net)
        layout::via1 $x $track($net)
        layout::via1 $x $track(gate_$net)
    }

    # Join the pair tail to the switches with metal3 risers
    foreach x [list [expr {-$xt}] $xt] {
        layout::via2 $x $track(pair_tail)
        layout::via2 $x $track(tail)
        layout::vwire metal3 $x $layout::metal3_pad $track(tail) $track(pair_tail)
    }

    # Label the ports
    set edge [expr {2 * $pad}]
    set index 0
    foreach net {outp outn} {
        set y $track($net)
        layout::pin $net [incr index] metal2 \
            [list [expr {$xmax - $edge}] [expr {$y - $pad}] $xmax [expr {$y + $pad}]] inout
    }
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        set y $track(q$k)
        layout::pin "qcode\[$k\]" [incr index] metal2 \
            [list $xmin [expr {$y - $pad}] [expr {$xmin + $edge}] [expr {$y + $pad}]] input
    }
    layout::pin qbias [incr index] metal2 \
        [list $xmin [expr {$qbias_y - $pad}] [expr {$xmin + $edge}] [expr {$qbias_y + $pad}]] input
    layout::pin vss [incr index] metal1 [list $xmin 0 $xmax $rail] inout ground

    layout::write_gds $top [file join $root build gds $top.gds]
} message]} {
    puts stderr "$top layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
