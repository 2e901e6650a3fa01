# Resonator top layout

set root [file normalize [file join [file dirname [info script]] ..]]
set top resonator

# Paint in microns
proc paint_um {layer x1 y1 x2 y2} {
    layout::rect $layer [layout::um $x1] [layout::um $y1] [layout::um $x2] [layout::um $y2]
}

proc hline {layer y width x1 x2} {
    set half [expr {$width / 2.0}]
    paint_um $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    paint_um $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1_at {x y} {layout::via1 [layout::um $x] [layout::um $y]}
proc via2_at {x y} {layout::via2 [layout::um $x] [layout::um $y]}
proc via_stack12 {x y} {via1_at $x $y; via2_at $x $y}

# Look up a pin of an instance, given in the cell's own microns, in the top
proc pin_at {instance px py} {
    lassign [layout::map_point $::placed($instance) [layout::um $px] [layout::um $py]] x y
    return [list [expr {$x / 200.0}] [expr {$y / 200.0}]]
}

proc pin_y {instance px py} {
    return [lindex [pin_at $instance $px $py] 1]
}

# Lower left and upper right corners of a placed instance
proc corner {instance} {
    lassign $::placed($instance) orient dx dy width height
    return [list [expr {$::origin($instance,x)}] [expr {$::origin($instance,y)}] \
        [expr {$::origin($instance,x) + $width / 200.0}] [expr {$::origin($instance,y) + $height / 200.0}]]
}

proc place_instance {instance cell x y orient} {
    set ::placed($instance) [layout::place_cell $instance $cell [layout::um $x] [layout::um $y] $orient]
    set ::origin($instance,x) $x
    set ::origin($instance,y) $y
    return [corner $instance]
}

# Widths in microns
set line 0.4
set track 0.3
set stub 0.32

# Run a net on metal1 under a metal3 bundle between two via1s, with a
# grounded metal2 plate between the two that is tied to the bundle's shields
proc cross_under {ys x1 x2 plate_x1 plate_x2 shields} {
    foreach y $ys {
        hline metal1 $y $::track $x1 $x2
        via1_at $x1 $y
        via1_at $x2 $y
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.35}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.35}]
    paint_um metal2 $plate_x1 $y1 $plate_x2 $y2
    foreach x $shields {
        via2_at $x [expr {($y1 + $y2) / 2.0}]
    }
}

if {[catch {
    source [file join $root layout common.tcl]
    drc off
    units internal
    snap internal
    set cells {gm_gyrator negative_conductance gm_input cap_node_b cap_node_a bias varactor_bank cmfb}
    layout::read_cells [file join $root build gds] $cells
    load $top

    # Stack the left column: input stage, the two gyrators about the code
    # channel, and the bias with its vss side up
    set x0 4.5
    lassign [place_instance xin gm_input $x0 0 0] - - right xin_top
    set column_right $right
    lassign [layout::cell_extent gm_gyrator v] gx1 - gx2
    set gyrator_left [expr {$column_right - ($gx2 - $gx1) / 200.0}]
    lassign [place_instance xfb gm_gyrator $gyrator_left [expr {$xin_top + 1.0}] v] - xfb_bottom - xfb_top
    lassign [place_instance xfwd gm_gyrator $gyrator_left [expr {$xfb_top + 4.0}] h] - xfwd_bottom - xfwd_top
    lassign [layout::cell_extent bias 180] bx1 - bx2
    lassign [place_instance xbias bias [expr {$column_right - ($bx2 - $bx1) / 200.0}] [expr {$xfwd_top + 1.0}] 180] \
        bias_left bias_bottom - bias_top
    set channel_bottom $bias_top
    set band [expr {$bias_top + 5.0}]

    # Place the band of common-mode loops and node B capacitor on top
    lassign [place_instance xcb cap_node_b $x0 $band h] - - xcb_right band_top
    lassign [place_instance xcmb cmfb [expr {$xcb_right + 7.0}] $band 0] xcmb_left - xcmb_right cmfb_top

    # Set the node A channel right of the column, clear of the loop's MIMs
    set a(vlb) [expr {$xcmb_right + 1.22}]
    set a(vss_left) [expr {$a(vlb) + 0.8}]
    set a(outp) [expr {$a(vss_left) + 0.8}]
    set a(outn) [expr {$a(outp) + 0.8}]
    set a(vss_right) [expr {$a(outn) + 0.8}]
    set a(vtg) [expr {$a(vss_right) + 0.8}]
    set a(vcm) [expr {$a(vtg) + 0.8}]
    lassign [place_instance xcma cmfb [expr {$a(vcm) + 1.2}] $band 0] xcma_left - xcma_right -

    # Stack the right column: bank on its side, negative conductance, node A capacitor
    set rc [expr {$a(vss_right) + 1.6}]
    lassign [place_instance xbank varactor_bank $rc 1.2 270] - - bank_right bank_top
    lassign [place_instance xnc negative_conductance $rc [expr {$bank_top + 1.54}] h] - nc_bottom nc_right nc_top
    lassign [place_instance xca cap_node_a $rc [expr {$nc_top + 1.38}] 0] - xca_bottom xca_right -
    set strap_x [expr {$bank_right + 1.25}]
    set width [expr {$strap_x + 1.1}]
    set height [expr {$cmfb_top + 0.77}]

    # Edges of the gyrator in its own microns
    set gyr_left -64.93
    set gyr_right 46.445

    # Supply: vss bottom rail, channel floors and fills
    paint_um metal1 $x0 0 $bank_right 0.8
    paint_um metal1 [expr {$bank_right - 0.8}] 0 $bank_right 1.6
    paint_um metal1 $gyrator_left $xin_top $column_right [expr {$xin_top + 1.0}]
    paint_um nwell $gyrator_left $xin_top $column_right [expr {$xin_top + 1.0}]
    foreach x [list 30.0 60.0 90.0 [expr {$column_right - 1.5}]] {
        paint_um metal1 $x [expr {$xfb_top - 0.4}] [expr {$x + 1.0}] [expr {$xfb_top + 4.4}]
    }
    paint_um metal1 [expr {$column_right - 1.5}] [expr {$xfb_top + 1.7}] [expr {$a(vss_left) + 0.2}] [expr {$xfb_top + 2.3}]
    paint_um metal1 $bias_left $xfwd_top $column_right $bias_bottom
    lassign [pin_at xbias -39.48 0] nx1
    lassign [pin_at xbias 39.48 0] nx2
    paint_um nwell [expr {min($nx1, $nx2)}] $xfwd_top [expr {max($nx1, $nx2)}] $bias_bottom

    # Strap the bias rail to the loop rails above, and join the two loops and
    # the A shields over the place where the bias nets dive under node A.
    # Narrow straps keep the rails out of the wide metal spacing rules.
    set cut_x1 [expr {$a(vlb) - 1.4}]
    set cut_x2 [expr {$a(vss_right) + 1.4}]
    foreach x {80.0 100.0 120.0} {
        paint_um metal1 $x [expr {$channel_bottom - 0.4}] [expr {$x + 1.0}] [expr {$band + 0.4}]
    }
    paint_um metal1 [expr {$xcmb_right - 0.5}] [expr {$channel_bottom + 3.0}] [expr {$xcma_left + 0.5}] [expr {$band + 0.2}]

    # Tie node B capacitor's bottom plates and the B shields to the bias rail
    paint_um metal3 $x0 [expr {$band - 1.6}] [expr {$x0 + 0.5}] [expr {$band + 0.8}]
    via_stack12 [expr {$x0 + 0.25}] [expr {$band - 1.2}]
    paint_um metal1 $x0 [expr {$channel_bottom + 0.2}] [expr {$x0 + 0.5}] [expr {$band - 1.0}]
    paint_um metal1 $x0 [expr {$channel_bottom + 0.2}] [expr {$bias_left + 1.4}] [expr {$channel_bottom + 0.9}]
    paint_um metal1 [expr {$bias_left + 0.4}] [expr {$channel_bottom - 0.4}] [expr {$bias_left + 1.4}] [expr {$channel_bottom + 0.9}]

    # Join the vdd rails of the top band and run the strap down the right edge
    set vdd_y1 [expr {$cmfb_top - 0.8}]
    paint_um metal1 $xcmb_right $vdd_y1 $xcma_left $cmfb_top
    paint_um metal1 $xcma_right $vdd_y1 [expr {$strap_x + 0.5}] $cmfb_top
    paint_um metal1 [expr {$strap_x - 0.5}] [expr {$bank_top + 0.24}] [expr {$strap_x + 0.5}] $cmfb_top

    # Take the bank's vdd rail, on its left side, to the strap above the bank
    paint_um metal1 $rc [expr {$bank_top - 0.5}] [expr {$rc + 0.8}] [expr {$bank_top + 0.94}]
    paint_um metal1 $rc [expr {$bank_top + 0.24}] [expr {$strap_x + 0.5}] [expr {$bank_top + 0.94}]

    # Join the left column's vdd channels to the bank over metal5
    set five_x [expr {$column_right - 8.0}]
    set lower_vdd [expr {$xin_top + 0.5}]
    set upper_vdd [expr {$xfwd_top + 0.5}]
    layout::stack_to_metal5 [layout::um $five_x] [layout::um $lower_vdd]
    layout::stack_to_metal5 [layout::um $five_x] [layout::um $upper_vdd]
    layout::stack_to_metal5 [layout::um [expr {$rc + 0.4}]] [layout::um $lower_vdd]
    vline metal5 $five_x 1.6 [expr {$lower_vdd - 0.8}] [expr {$upper_vdd + 0.8}]
    hline metal5 $lower_vdd 1.6 $five_x [expr {$rc + 0.4}]

    # Node A channel: shields from the bottom rail to the top band
    set a_top [expr {[pin_y xcma -0.04 27.11] + 0.6}]
    foreach side {vss_left vss_right} {
        vline metal3 $a($side) $line 0.4 $a_top
        paint_um metal1 [expr {$a($side) - 0.2}] 0 [expr {$a($side) + 0.2}] 1.7
        via_stack12 $a($side) 1.4
        via_stack12 $a($side) [expr {$channel_bottom + 3.45}]
    }
    via_stack12 $a(vss_left) [expr {$xfb_top + 2.0}]

    # Node A stubs: pins of the left column, then the right column
    set a_y {}
    foreach {instance px py net} [list \
        xin 65.73 7.34 outp xin 65.73 7.84 outn \
        xfb $gyr_right 7.355 outp xfb $gyr_right 7.855 outn \
        xfwd $gyr_left 11.035 outp xfwd $gyr_left 11.535 outn] {
        lassign [pin_at $instance $px $py] x y
        hline metal2 $y $stub [expr {$x - 0.2}] $a($net)
        via2_at $a($net) $y
        lappend a_y $y
    }
    foreach {instance px py net} {xnc 16.44 13.395 outp xnc 16.44 12.895 outn} {
        lassign [pin_at $instance $px $py] x y
        hline metal2 $y $stub $a($net) [expr {$x + 0.2}]
        via2_at $a($net) $y
        lappend a_y $y
    }
    foreach {py net} {17.34 outp 18.74 outn} {
        lassign [pin_at xca 0.5 $py] x y
        via2_at $x $y
        hline metal2 $y $stub $a($net) $x
        via2_at $a($net) $y
        lappend a_y $y
    }
    set bank_tap [expr {$rc - 0.25}]
    foreach {px net} {-1.75 outp 1.75 outn} {
        lassign [pin_at xbank $px 69.0] x y
        hline metal3 $y 0.34 [expr {$bank_tap - 0.17}] [expr {$rc + 0.3}]
        via2_at $bank_tap $y
        hline metal2 $y $stub $a($net) $bank_tap
        via2_at $a($net) $y
        lappend a_y $y
    }
    foreach {py net} {27.11 outp 26.28 outn} {
        lassign [pin_at xcma -0.2 $py] x y
        hline metal2 $y $stub $a($net) [expr {$x + 0.32}]
        via2_at $a($net) $y
        lappend a_y $y
    }
    set a_low [expr {[tcl::mathfunc::min {*}$a_y] - 0.17}]
    set a_high [expr {[tcl::mathfunc::max {*}$a_y] + 0.17}]
    vline metal3 $a(outp) $line $a_low $a_high
    vline metal3 $a(outn) $line $a_low $a_high

    # Tie the right column's vss: node A capacitor's plates and the negative conductance rail
    paint_um metal3 [expr {$a(vss_right) - 0.2}] $xca_bottom $rc [expr {$xca_bottom + 0.8}]
    paint_um metal1 [expr {$a(vss_right) - 0.2}] $nc_bottom $rc [expr {$nc_bottom + 0.8}]
    via_stack12 $a(vss_right) [expr {$nc_bottom + 0.4}]

    # The B bundle runs up the left side of the gyrators, turns along the
    # channel under the top band and rises between its capacitor and loop
    set b(vss_left) 13.0
    set b(bp) 13.8
    set b(bn) 14.6
    set b(vss_right) 15.4
    set turn(vss_right) [expr {$channel_bottom + 2.2}]
    set turn(bn) [expr {$turn(vss_right) + 0.7}]
    set turn(bp) [expr {$turn(bn) + 0.7}]
    set turn(vss_left) [expr {$turn(bp) + 0.7}]
    set rise(vss_left) [expr {$xcb_right + 1.56}]
    set rise(bp) [expr {$rise(vss_left) + 0.8}]
    set rise(bn) [expr {$rise(bp) + 0.8}]
    set rise(vss_right) [expr {$rise(bn) + 0.8}]
    set rise(vtg) [expr {$rise(vss_right) + 0.8}]
    set rise(vcm) [expr {$rise(vtg) + 0.8}]

    set b_pins [list \
        xfb $gyr_left 11.035 bp xfb $gyr_left 11.535 bn \
        xfwd $gyr_right 7.855 bp xfwd $gyr_right 7.355 bn]
    set b_low {}
    foreach {instance px py net} $b_pins {
        lassign [pin_at $instance $px $py] x y
        hline metal2 $y $stub $b($net) [expr {$x + 0.2}]
        via2_at $b($net) $y
        lappend b_low $y
    }
    set b_bottom [expr {[tcl::mathfunc::min {*}$b_low] - 0.6}]
    set b_top [expr {[pin_y xcmb -0.04 27.11] + 0.6}]
    foreach net {vss_left bp bn vss_right} {
        set start [expr {$net in {bp bn} ? [tcl::mathfunc::min {*}$b_low] - 0.17 : $b_bottom}]
        vline metal3 $b($net) $line $start [expr {$turn($net) + 0.2}]
        hline metal3 $turn($net) $line [expr {$b($net) - 0.2}] [expr {$rise($net) + 0.2}]
        set end [expr {$net in {bp bn} ? $b_top - 0.43 : $b_top}]
        vline metal3 $rise($net) $line [expr {$turn($net) - 0.2}] $end
    }
    foreach net {vss_left vss_right} {
        via_stack12 $b($net) [expr {$channel_bottom + 0.7}]
    }

    # B into its capacitor buses and the loop's inputs
    foreach {py net} {16.84 bp 18.24 bn} {
        lassign [pin_at xcb 0.5 $py] x y
        via2_at $x $y
        hline metal2 $y $stub $x $rise($net)
        via2_at $rise($net) $y
    }
    foreach {py net} {27.11 bp 26.28 bn} {
        lassign [pin_at xcmb -0.2 $py] x y
        hline metal2 $y $stub $rise($net) [expr {$x + 0.32}]
        via2_at $rise($net) $y
    }

    # Bias pins on the left edge of the bias cell
    set bias_pin_x 40.27
    foreach {net py} {ibias 14.095 vcm 15.095 vtg 25.31 vti 25.81 qb 26.31} {
        set bias_y($net) [pin_y xbias $bias_pin_x $py]
    }

    # Channel tracks under the top band for qb, vcm and vtg
    set lane(qb) [expr {$channel_bottom + 0.5}]
    set lane(vcm) [expr {$lane(qb) + 0.5}]
    set lane(vtg) [expr {$lane(vcm) + 0.5}]
    set up(qb) [expr {$bias_left - 2.66}]
    set up(vcm) [expr {$up(qb) - 0.8}]
    set up(vtg) [expr {$up(vcm) - 0.8}]
    set dive_left [expr {$cut_x1 + 0.5}]
    set dive_right [expr {$cut_x2 - 0.5}]
    foreach net {qb vcm vtg} {
        hline metal2 $bias_y($net) $stub $up($net) [expr {$bias_left + 0.2}]
        via2_at $up($net) $bias_y($net)
        vline metal3 $up($net) $line [expr {$bias_y($net) - 0.17}] [expr {$lane($net) + 0.17}]
        via2_at $up($net) $lane($net)
        hline metal2 $lane($net) $track $up($net) $dive_left
    }
    cross_under [list $lane(qb) $lane(vcm) $lane(vtg)] $dive_left $dive_right \
        [expr {$a(vlb) - 0.4}] [expr {$a(vss_right) + 0.4}] [list $a(vss_left) $a(vss_right)]

    # Into the loops: vtg and vcm rise in both gaps of the top band
    foreach {net py} {vtg 1.17 vcm 9.02} {
        set y [pin_y xcmb -0.04 $py]
        via2_at $rise($net) $lane($net)
        vline metal3 $rise($net) $line [expr {$lane($net) - 0.17}] [expr {$y + 0.17}]
        via2_at $rise($net) $y
        hline metal2 $y $stub $rise($net) [expr {$xcmb_left + 0.32}]
        set y [pin_y xcma -0.04 $py]
        hline metal2 $lane($net) $track $dive_right $a($net)
        via2_at $a($net) $lane($net)
        vline metal3 $a($net) $line [expr {$lane($net) - 0.17}] [expr {$y + 0.17}]
        via2_at $a($net) $y
        hline metal2 $y $stub $a($net) [expr {$xcma_left + 0.32}]
    }

    # qb runs on to the right edge and down to the negative conductance
    set qb_x [expr {$bank_right + 0.15}]
    hline metal2 $lane(qb) $track $dive_right $qb_x
    via2_at $qb_x $lane(qb)
    lassign [pin_at xnc -16.13 3.295] qx qy
    vline metal3 $qb_x $line [expr {$qy - 0.17}] [expr {$lane(qb) + 0.17}]
    via2_at $qb_x $qy
    hline metal2 $qy $stub [expr {$qx - 0.2}] $qb_x

    # vlb from the B loop down the A channel to the forward gyrator
    lassign [pin_at xcmb 66.64 33.62] lx ly
    lassign [pin_at xfwd $gyr_left 21.0] fx fy
    hline metal2 $ly $stub [expr {$lx - 0.32}] $a(vlb)
    hline metal2 $fy $stub [expr {$fx - 0.2}] $a(vlb)
    via2_at $a(vlb) $ly
    via2_at $a(vlb) $fy
    vline metal3 $a(vlb) $line [expr {$fy - 0.17}] [expr {$ly + 0.17}]

    # Outer strip on the left: vla, vti and the lower vtg
    set outer(vla) 1.2
    set outer(vti) 2.0
    set outer(vtg) 2.8
    set block_left 11.8
    set block_right 16.6
    set plate_left [expr {$b(vss_left) - 0.4}]
    set plate_right [expr {$b(vss_right) + 0.4}]

    # Bias nets that leave the bias cell to the left cross the B bundle
    foreach group {{vti vtg} {vcm ibias}} {
        cross_under [lmap net $group {set bias_y($net)}] $block_left $block_right \
            $plate_left $plate_right [list $b(vss_left) $b(vss_right)]
    }
    foreach net {vti vtg vcm ibias} {
        hline metal2 $bias_y($net) $stub $block_right [expr {$bias_left + 0.2}]
    }
    foreach net {vti vtg} {
        hline metal2 $bias_y($net) $stub $outer($net) $block_left
        via2_at $outer($net) $bias_y($net)
    }
    foreach net {vcm ibias} {
        hline metal2 $bias_y($net) $stub 0 $block_left
    }

    # Code channel between the gyrators: four gcode tracks and vtg
    set lane_y [expr {$xfb_top + 0.76}]
    foreach net {gcode0 gcode1 gcode2 gcode3 vtg} index {0 1 2 3 4} {
        set code($net) [expr {$lane_y + 0.6 * $index}]
    }
    set code_right [expr {$column_right + 0.64}]
    foreach net {gcode0 gcode1 gcode2 gcode3 vtg} index {0 1 2 3 4} bit {0 1 2 3 {}} {
        set py [expr {$bit eq {} ? 3.115 : 1.115 + 0.5 * $bit}]
        set y $code($net)

        # Drop from the pins of the feedback gyrator, on the left
        lassign [pin_at xfb $gyr_left $py] px pin
        set x [expr {$gyrator_left - 0.585 - 0.7 * $index}]
        hline metal2 $pin $stub $x [expr {$px + 0.2}]
        via2_at $x $pin
        vline metal3 $x $line [expr {$pin - 0.17}] [expr {$y + 0.17}]
        via2_at $x $y

        # Rise to the pins of the forward gyrator, on the right
        lassign [pin_at xfwd $gyr_left $py] px pin
        set x [expr {$code_right + 0.7 * $index}]
        hline metal2 $pin $stub [expr {$px - 0.2}] $x
        via2_at $x $pin
        vline metal3 $x $line [expr {$y - 0.17}] [expr {$pin + 0.17}]
        via2_at $x $y
        hline metal2 $y $track $block_right $x
    }
    cross_under [lmap net {gcode0 gcode1 gcode2 gcode3 vtg} {set code($net)}] $block_left $block_right \
        $plate_left $plate_right [list $b(vss_left) $b(vss_right)]
    foreach net {gcode0 gcode1 gcode2 gcode3} {
        hline metal2 $code($net) $track 0 $block_left
    }
    hline metal2 $code(vtg) $track $outer(vtg) $block_left
    via2_at $outer(vtg) $code(vtg)
    vline metal3 $outer(vtg) $line [expr {$code(vtg) - 0.17}] [expr {$bias_y(vtg) + 0.17}]

    # vti down to the input stage
    lassign [pin_at xin -65.73 1.17] tx ty
    hline metal2 $ty $stub $outer(vti) [expr {$tx + 0.2}]
    via2_at $outer(vti) $ty
    vline metal3 $outer(vti) $line [expr {$ty - 0.17}] [expr {$bias_y(vti) + 0.17}]

    # vla from the A loop along the top edge and down the outer strip
    lassign [pin_at xcma 66.64 33.62] lx ly
    set top_lane [expr {$height - 0.17}]
    set turn_x [expr {$lx + 0.5}]
    hline metal2 $ly $stub [expr {$lx - 0.32}] [expr {$turn_x + 0.15}]
    vline metal2 $turn_x $track [expr {$ly - 0.16}] [expr {$top_lane + 0.15}]
    hline metal2 $top_lane $track $outer(vla) [expr {$turn_x + 0.15}]
    via2_at $outer(vla) $top_lane
    lassign [pin_at xin -65.73 18.52] ix iy
    lassign [pin_at xfb $gyr_left 21.0] bx by
    vline metal3 $outer(vla) $line [expr {$iy - 0.17}] [expr {$top_lane + 0.17}]
    foreach {x y} [list $ix $iy $bx $by] {
        via2_at $outer(vla) $y
        hline metal2 $y $stub $outer(vla) [expr {$x + 0.2}]
    }

    # Top pins: inputs and bias on the left edge
    set index 0
    foreach {name py} {inp 15.02 inn 15.52} {
        lassign [pin_at xin -65.73 $py] x y
        hline metal2 $y $stub 0 [expr {$x + 0.2}]
        layout::pin $name [incr index] metal2 [lmap v [list 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]] {layout::um $v}] input
    }
    layout::pin ibias [incr index] metal2 [lmap v [list 0 [expr {$bias_y(ibias) - 0.15}] 0.3 [expr {$bias_y(ibias) + 0.15}]] {layout::um $v}] input

    # Code pins: fcode at the bank's pins on the bottom edge
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set py [lindex {4.84 12.14 19.44 26.74 34.04 47.28} $bit]
        lassign [pin_at xbank -23.03 $py] x y
        vline metal2 $x $stub 0 [expr {$y + 0.2}]
        layout::pin "fcode\[$bit\]" [incr index] metal2 [lmap v [list [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3] {layout::um $v}] input
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set y $code(gcode$bit)
        layout::pin "gcode\[$bit\]" [incr index] metal2 [lmap v [list 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]] {layout::um $v}] input
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lassign [pin_at xnc -16.13 [expr {9.895 + 0.5 * $bit}]] x y
        hline metal2 $y $stub [expr {$x - 0.2}] $width
        layout::pin "qcode\[$bit\]" [incr index] metal2 [lmap v [list [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]] {layout::um $v}] input
    }

    # Outputs on the A spine in the channel under the top band
    set out_y [expr {$channel_bottom - 4.0}]
    foreach net {outp outn} {
        layout::pin $net [incr index] metal3 [lmap v [list [expr {$a($net) - 0.2}] [expr {$out_y - 0.2}] [expr {$a($net) + 0.2}] [expr {$out_y + 0.2}]] {layout::um $v}] output
    }
    layout::pin vcm [incr index] metal2 [lmap v [list 0 [expr {$bias_y(vcm) - 0.15}] 0.3 [expr {$bias_y(vcm) + 0.15}]] {layout::um $v}] output
    layout::pin vdd [incr index] metal1 [lmap v [list [expr {$strap_x - 0.5}] [expr {$height - 10.0}] [expr {$strap_x + 0.5}] [expr {$cmfb_top}]] {layout::um $v}] inout power
    layout::pin vss [incr index] metal1 [lmap v [list $x0 0 [expr {$x0 + 20.0}] 0.8] {layout::um $v}] inout ground

    # Inner nets keep their schematic names
    foreach {name layer x y} [list \
        bp metal3 $b(bp) [expr {$channel_bottom - 3.0}] bn metal3 $b(bn) [expr {$channel_bottom - 3.0}] \
        vlb metal3 $a(vlb) [expr {$channel_bottom - 3.0}] vtg metal3 $outer(vtg) [expr {$bias_y(vtg) - 1.0}] \
        vti metal3 $outer(vti) [expr {$bias_y(vti) - 2.0}] qb metal3 $qb_x [expr {$lane(qb) - 2.0}] \
        vla metal3 $outer(vla) [expr {$bias_y(vti) - 2.0}]] {
        box values {*}[lmap v [list [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]] {layout::um $v}]
        label $name c $layer
    }

    layout::note "cell [format %.2f $width] x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
    layout::write_gds $top [file join $root build gds $top.gds]
} message]} {
    puts stderr "$top layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
