# Drawn core of the receiver front end (tia_core), from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tia_core.tcl

# Sizes. Each device of the schematic is drawn as the cells below, and LVS
# merges the parallel cells back into one device.
set tia_w 5.0            ;# finger width of M1 and M2, 170 um in 34 fingers
set tia_nf 17            ;# fingers per half, two halves per device
set pa_w 5.0             ;# post-amplifier pair, 50 um in 10 fingers
set pa_nf 5
set tail_w 5.0           ;# tails, 160 um in 32 fingers of 0.5 um length
set tail_nf 32
set mirror_w 4.0         ;# ipa diode, 16 um in 4 fingers
set mirror_nf 4
set rep_w 1.6            ;# cascode replica
set clamp_w 5.0          ;# input clamp Mcl, 10 um in 2 fingers
set clamp_nf 2
set rb_l 4.89            ;# Rb, two 5.73 um stripes in parallel
set ra_l 10.17           ;# Ra, two 5.73 um stripes in parallel
set rf_l 11.9            ;# Rf, one 2.85 um stripe
set rs_l 2.28            ;# Rs, two 5.73 um stripes in parallel
set rl_l 4.5             ;# R_L, one 5.73 um stripe each
set rrep_l 31.35         ;# replica load, two 1.41 um stripes in series
set cf_side 3.0
set cdum_side 8.30
set cbc_side 10.0

# Generator geometry: finger pitch at each length, and the distances from a
# resistor's end to the middle of its contact head, to the far end of the
# head and to the edge of the cell.
set pitch_lvt 0.48
set pitch_tail 0.79
set head 1.0
set head_end 2.02
set cell_end 2.28

# Floor plan, in um from the middle of the M1 row
set row1 0.0             ;# M1 of both TIAs, common centroid
set row2 7.0             ;# cascodes above their own M1 halves
set tia_cells {-15 -5 5 15}
set tia_dummy 21.5
set lane_step 0.8        ;# in and ref lanes, below and above the middle of the M1 vss plate
set shield_gap 0.7       ;# from each lane to its vss shield
set tap_step 1.5         ;# input taps, outward from the middle of each M1 half
set res_pad 12.6         ;# lower contact heads of Rb and Rf
set rb_x {3.8 11.4}
set rf_x 17.6
set cf_x 22.5
set cf_y 20.0
set clamp_rise 3.5       ;# input clamps above Cf, from the fb run
set tail_row 43.5
set pa_row 52.0
set pa_cells {-6.6 -2.2 2.2 6.6}
set pa_dummy 10.2
set tail_x 16.2
set rs_x 15.2
set tap_riser 4.4        ;# tap risers, in the gaps between M3 and M4
set ring {-31.0 -4.6 31.0 66.6}
set strips {10.6 39.0}
set cdum_at {38.5 1.0}
set pdr_y -4.1           ;# pdr pad under Cdum, level with the bottom of the ring
set cbc_at {39.2 13.5}
set rep_at {24.0 7.0}
set rrep_x {46.0 48.5}
set rrep_y 14.0

drc off

# Drawing primitives

proc um {value} {return [format %.3fum $value]}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
        [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

# A via with its two metals grown around it, so every enclosure rule holds
# whatever the via sits on.
proc via {cut x y {dx 0.3} {dy 0.3}} {
    set below [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $cut]
    set above [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $cut]
    set grow [dict get {via1 0.06 via2 0.07 via3 0.1 via4 0.12} $cut]
    set hx [expr {$dx / 2.0}]
    set hy [expr {$dy / 2.0}]
    rect $below [expr {$x-$hx-$grow}] [expr {$y-$hy-$grow}] [expr {$x+$hx+$grow}] [expr {$y+$hy+$grow}]
    rect $above [expr {$x-$hx-$grow}] [expr {$y-$hy-$grow}] [expr {$x+$hx+$grow}] [expr {$y+$hy+$grow}]
    rect $cut [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# vias from metal "from" up to metal "to" at one point
proc stack {from to x y} {
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        set cut [lindex $cuts [expr {$level - 1}]]
        if {$cut eq "via4"} {via $cut $x $y 1.2 1.2} else {via $cut $x $y 0.32 0.32}
    }
}

# m3 from a strap or bus at y0 to one at y1, a via2 at each end
proc drop {x y0 y1 {width 0.6}} {
    rect m3 [expr {$x-$width/2}] [expr {min($y0,$y1)-0.25}] [expr {$x+$width/2}] [expr {max($y0,$y1)+0.25}]
    via via2 $x $y0 0.3 0.3
    via via2 $x $y1 0.3 0.3
}

proc label_on {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name center $layer
}

# flip mirrors the cell left to right about its own centre
proc place {cell name x y {flip 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$flip} {getcell $cell h child 0 0} else {getcell $cell child 0 0}
    identify $name
}

# Substrate tie: tap diffusion under li and m1
proc tap_band {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    foreach {layer inset} {psc 0.25 li 0.17 mcon 0.25 m1 0.17} {
        rect $layer [expr {$x0+$inset}] [expr {$y0+$inset}] [expr {$x1-$inset}] [expr {$y1-$inset}]
    }
}

# A device cell centred at (x, y): m1 frame joining its gate contacts, which
# the generator alternates between top and bottom at short lengths, and two
# m2 straps, the upper one on the even diffusion columns and the lower one on
# the odd columns. Returns the y of the frame's bars and of the straps.
proc mos {cell name nf pitch w x y {straps 1}} {
    place $cell $name $x $y
    set half [expr {$nf * $pitch / 2.0}]
    set side [expr {$half + 0.315}]
    set bar [expr {$w / 2.0 + 0.16}]
    rect m1 [expr {$x-$side-0.3}] [expr {$y+$bar}] [expr {$x+$side+0.3}] [expr {$y+$bar+0.3}]
    rect m1 [expr {$x-$side-0.3}] [expr {$y-$bar}] [expr {$x+$side+0.3}] [expr {$y-$bar-0.3}]
    rect m1 [expr {$x-$side-0.3}] [expr {$y-$bar}] [expr {$x-$side}] [expr {$y+$bar}]
    rect m1 [expr {$x+$side}] [expr {$y-$bar}] [expr {$x+$side+0.3}] [expr {$y+$bar}]
    set inner 0.25
    set outer [expr {$w / 2.0 - 0.2}]
    if {!$straps} {return [list [expr {$y+$bar+0.15}] [expr {$y-$bar-0.15}]]}
    rect m2 [expr {$x-$half-0.3}] [expr {$y+$inner}] [expr {$x+$half+0.3}] [expr {$y+$outer}]
    rect m2 [expr {$x-$half-0.3}] [expr {$y-$inner}] [expr {$x+$half+0.3}] [expr {$y-$outer}]
    for {set column 0} {$column <= $nf} {incr column} {
        set cx [expr {$x - $half + $column * $pitch}]
        set sign [expr {$column % 2 == 0 ? 1 : -1}]
        rect via1 [expr {$cx-0.13}] [expr {$y+$sign*($inner+0.1)}] [expr {$cx+0.13}] [expr {$y+$sign*($outer-0.1)}]
    }
    set mid [expr {($inner + $outer) / 2.0}]
    return [list [expr {$y+$bar+0.15}] [expr {$y-$bar-0.15}] [expr {$y+$mid}] [expr {$y-$mid}]]
}

# Dummy cell: one m1 sheet ties its gates and diffusion together
proc dummy {cell name nf pitch w x y} {
    place $cell $name $x $y
    set side [expr {$nf * $pitch / 2.0 + 0.615}]
    set bar [expr {$w / 2.0 + 0.46}]
    rect m1 [expr {$x-$side}] [expr {$y-$bar}] [expr {$x+$side}] [expr {$y+$bar}]
}

# m2 bus along a frame's bar
proc bus {y x0 x1} {rect m2 $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]}

# The bar alone encloses the via: grown m1 would come too close to the
# diffusion columns.
proc bar_via {x y} {rect via1 [expr {$x-0.15}] [expr {$y-0.13}] [expr {$x+0.15}] [expr {$y+0.13}]}

# Device cells

set lvt sky130::sky130_fd_pr__nfet_01v8_lvt
set nmos sky130::sky130_fd_pr__nfet_01v8
set tia_cell [magic::gencell_makecell $lvt w $tia_w l 0.15 nf $tia_nf guard 0]
set tia_end [magic::gencell_makecell $lvt w $tia_w l 0.15 nf 2 guard 0]
set pa_cell [magic::gencell_makecell $lvt w $pa_w l 0.15 nf $pa_nf guard 0]
set pa_end [magic::gencell_makecell $lvt w $pa_w l 0.15 nf 2 guard 0]
set tail_cell [magic::gencell_makecell $nmos w $tail_w l 0.5 nf $tail_nf guard 0]
set mirror_cell [magic::gencell_makecell $nmos w $mirror_w l 0.5 nf $mirror_nf guard 0]
set rep_cell [magic::gencell_makecell $lvt w $rep_w l 0.15 nf 1 guard 0]
set clamp_cell [magic::gencell_makecell $lvt w $clamp_w l 0.15 nf $clamp_nf guard 0]
set rb_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l $rb_l guard 0]
set ra_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l $ra_l guard 0]
set rf_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 w 2.85 l $rf_l guard 0]
set rs_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l $rs_l guard 0]
set rl_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w 5.73 l $rl_l guard 0]
set rrep_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $rrep_l guard 0]
set cf_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cf_side l $cf_side]
set cdum_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cdum_side l $cdum_side]
set cbc_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cbc_side l $cbc_side]

# The generators leave the box in their own cells, so the top cell is
# loaded only now and made the edit cell.
load tia_core
select top cell
edit
box values 0 0 0 0

# Substrate ring and strips, the only taps, on vss

lassign $ring left bottom right top
tap_band $left $bottom [expr {$left+0.8}] $top
tap_band [expr {$right-0.8}] $bottom $right $top
tap_band $left $bottom $right [expr {$bottom+0.8}]
tap_band $left [expr {$top-0.8}] $right $top
foreach y $strips {tap_band $left $y $right [expr {$y+0.8}]}
set ring_in [expr {$right - 0.4}]

# TIA rows: M1 halves main, dummy, dummy, main (ABBA), each cascode half
# above its own M1 half, dummy cells at both ends of both rows

set owner {m r r m}
foreach x $tia_cells who $owner index {0 1 2 3} {
    set m1($index) [mos $tia_cell m1_${who}$index $tia_nf $pitch_lvt $tia_w $x $row1]
    set m2($index) [mos $tia_cell m2_${who}$index $tia_nf $pitch_lvt $tia_w $x $row2]
}
foreach row [list $row1 $row2] tag {a b} {
    foreach sign {-1 1} end {l r} {
        set x [expr {$sign * $tia_dummy}]
        dummy $tia_end tia_end_$tag$end 2 $pitch_lvt $tia_w $x $row
        rect m1 [expr {$x+$sign*1.0}] [expr {$row+2.0}] [expr {$sign*$ring_in}] [expr {$row+2.6}]
    }
}
lassign $m1(0) m1_top m1_bottom m1_upper m1_lower
lassign $m2(0) m2_top m2_bottom m2_upper m2_lower

# M1 sources on one vss line to both sides of the ring
bus $m1_lower -$ring_in $ring_in
rect m2 -$ring_in [expr {$m1_lower-1.0}] $ring_in [expr {$m1_lower+1.0}]
via via1 -$ring_in $m1_lower 0.3 1.6
via via1 $ring_in $m1_lower 0.3 1.6

# gates: every M1 half is tapped on its lower bar, away from the d1 straps,
# and each input joins its two halves on its own m4 lane over the vss plate.
# ibc runs along the cascodes' lower bars.
set lane_m [expr {$m1_lower - $lane_step}]
set lane_r [expr {$m1_lower + $lane_step}]
bus $m2_bottom [expr {-$tia_dummy - 1.0}] [expr {$right + 0.8}]
foreach x $tia_cells who $owner {
    bus $m1_bottom [expr {$x-4.4}] [expr {$x+4.4}]
    foreach dx {-3 0 3} {
        bar_via [expr {$x+$dx}] $m1_bottom
        bar_via [expr {$x+$dx}] $m2_bottom
    }
    set tap [expr {$x < 0 ? $x-$tap_step : $x+$tap_step}]
    set lane [set lane_$who]
    # as wide as its via3 landing, since a narrower tap leaves m3 notches (m3.2)
    rect m3 [expr {$tap-0.26}] [expr {$m1_bottom-0.23}] [expr {$tap+0.26}] [expr {$lane+0.26}]
    via via2 $tap $m1_bottom 0.3 0.3
    via via3 $tap $lane 0.32 0.32
}

# The lanes mirror each other inside the ring. Outside it, in ends at its pin
# on the left edge and ref runs on to the top plate of Cdum.
set lane_reach [expr {[lindex $tia_cells 3] + $tap_step + 0.3}]
set lane_out [expr {$left - 1.5}]
rect m4 $lane_out [expr {$lane_m-0.2}] $lane_reach [expr {$lane_m+0.2}]
rect m4 -$lane_reach [expr {$lane_r-0.2}] [expr {[lindex $cdum_at 0]-1.0}] [expr {$lane_r+0.2}]

# vss shields outside the lanes, tied to the plate past the other lane's end.
# Without them the upper lane picked up the d1 strap of every half it passed.
set shield_m [expr {$lane_m - 0.35 - $shield_gap}]
set shield_r [expr {$lane_r + 0.35 + $shield_gap}]
set tie [expr {$lane_reach + 1.7}]
rect m4 -$ring_in [expr {$shield_m-0.15}] [expr {$tie+0.15}] [expr {$shield_m+0.15}]
rect m4 [expr {$tie-0.15}] $shield_m [expr {$tie+0.15}] $lane_m
stack 2 4 $tie $lane_m
rect m4 [expr {-$tie-0.15}] [expr {$shield_r-0.15}] $ring_in [expr {$shield_r+0.15}]
rect m4 [expr {-$tie-0.15}] $lane_r [expr {-$tie+0.15}] $shield_r
stack 2 4 -$tie $lane_r

label_on in m4 $lane_out [expr {$lane_m-0.2}] [expr {$lane_out+0.5}] [expr {$lane_m+0.2}]
label_on ref m4 [expr {$right+0.6}] [expr {$lane_r-0.2}] [expr {$right+1.2}] [expr {$lane_r+0.2}]

# d1 of each half straight up to its cascode, and the two halves of each
# device joined on m4 across the drops
foreach x $tia_cells {
    foreach dx {-3 0 3} {drop [expr {$x+$dx}] $m1_upper $m2_lower}
}
set d1_r [expr {$m1_upper + 1.2}]
set d1_m [expr {$m2_lower - 1.3}]
rect m4 [expr {[lindex $tia_cells 1]-3.5}] [expr {$d1_r-0.3}] [expr {[lindex $tia_cells 2]+3.5}] [expr {$d1_r+0.3}]
rect m4 [expr {[lindex $tia_cells 0]-3.5}] [expr {$d1_m-0.3}] [expr {[lindex $tia_cells 3]+3.5}] [expr {$d1_m+0.3}]
foreach x $tia_cells who $owner {
    foreach dx {-3 0 3} {via via3 [expr {$x+$dx}] [set d1_$who] 0.32 0.32}
}

# out buses under the lower heads of Rb and Rf
set out_r [expr {$res_pad + 0.45}]
set out_m [expr {$res_pad + 1.6}]
rect m2 [expr {-$cf_x-0.8}] [expr {$out_m-0.35}] [expr {[lindex $tia_cells 3]+4.8}] [expr {$out_m+0.35}]
rect m2 [expr {[lindex $tia_cells 0]+4.8}] [expr {$out_r-0.3}] [expr {$cf_x+0.8}] [expr {$out_r+0.3}]
foreach x $tia_cells who $owner {
    foreach dx {-3 0 3} {drop [expr {$x+$dx}] $m2_upper [set out_$who]}
}

# TIA resistors, main to the left and dummy to the right, mirrored. Each Rb
# stripe has its Ra stripe straight above it, and the two heads are joined
# by m1 at the tap.
set rb_y [expr {$res_pad + $rb_l/2.0 + $head_end}]
set ra_y [expr {$rb_y + $rb_l/2.0 + $cell_end + 1.5 + $ra_l/2.0 + $cell_end}]
set rf_y [expr {$res_pad + $rf_l/2.0 + $head_end}]
set rb_top [expr {$rb_y + $rb_l/2.0 + $head}]
set ra_bottom [expr {$ra_y - $ra_l/2.0 - $head}]
set ra_top [expr {$ra_y + $ra_l/2.0 + $head}]
set rf_top [expr {$rf_y + $rf_l/2.0 + $head}]
set tap_y [expr {$rb_top - 0.2}]
set l_y [expr {$ra_top + 0.2}]

foreach sign {-1 1} who {m r} {
    set out [set out_$who]
    foreach x $rb_x index {1 2} {
        set x [expr {$sign * $x}]
        place $rb_cell rb${index}_$who $x $rb_y
        place $ra_cell ra${index}_$who $x $ra_y
        rect m1 [expr {$x-1.0}] [expr {$rb_top-0.5}] [expr {$x+1.0}] [expr {$ra_bottom+0.5}]
        foreach dx {-1.8 0 1.8} {via via1 [expr {$x+$dx}] $out 0.8 0.3}
    }
    set inner [expr {$sign * [lindex $rb_x 0]}]
    set outer [expr {$sign * [lindex $rb_x 1]}]
    # tap and l bars across both stripes
    rect m2 [expr {$inner-$sign*2.0}] [expr {$tap_y-0.6}] [expr {$outer+$sign*2.0}] [expr {$tap_y+0.6}]
    rect m2 [expr {$inner-$sign*2.0}] [expr {$l_y-0.6}] [expr {$outer+$sign*2.0}] [expr {$l_y+0.6}]
    foreach x [list $inner $outer] {
        foreach dx {-1.5 1.5} {
            via via1 [expr {$x+$dx}] $tap_y 0.8 0.8
            via via1 [expr {$x+$dx}] $l_y 0.8 0.8
        }
    }
    # coil node on a top-metal pin between the two Ra stripes
    set pin_x [expr {($inner + $outer) / 2.0}]
    stack 2 5 $pin_x $l_y
    rect m5 [expr {$pin_x-1.5}] [expr {$l_y-1.5}] [expr {$pin_x+1.5}] [expr {$l_y+1.5}]
    label_on l$who m5 [expr {$pin_x-1.5}] [expr {$l_y-1.5}] [expr {$pin_x+1.5}] [expr {$l_y+1.5}]

    # Rf from out to fb, Cf beside it
    set x [expr {$sign * $rf_x}]
    place $rf_cell rf_$who $x $rf_y
    foreach dx {-0.6 0.6} {via via1 [expr {$x+$dx}] $out 0.4 0.3}
    # Cf and the clamp drawn as mirror images on the main side, so that both
    # TIAs wire them alike
    set flip [expr {$sign < 0}]
    set cx [expr {$sign * $cf_x}]
    place $cf_cell cf_$who $cx $cf_y $flip
    set plate_x [expr {$cx - $sign * 0.73}]
    rect m4 [expr {$plate_x-0.5}] [expr {$out-0.3}] [expr {$plate_x+0.5}] [expr {$cf_y-0.5}]
    stack 2 4 $plate_x $out
    set fb_y [expr {$rf_top - 0.2}]
    rect m3 [expr {$cx-0.5}] [expr {$cf_y}] [expr {$cx+0.5}] [expr {$fb_y+0.4}]
    rect m3 [expr {$cx}] [expr {$fb_y-0.4}] [expr {$x}] [expr {$fb_y+0.4}]
    stack 1 3 $x $fb_y

    # Input clamp straight above Cf, without a frame, to keep fb small. m1
    # tabs join its two gate contacts to the middle column and take fb down to
    # the fb run; they narrow where they pass the ends of the outer columns.
    # An m2 strap joins the outer columns (out) to an m4 riser onto the top
    # plate of Cf, beside the fb riser rather than over it.
    set clamp_y [expr {$fb_y + $clamp_rise}]
    place $clamp_cell mcl_$who $cx $clamp_y $flip
    set edge [expr {$clamp_w / 2.0}]
    foreach side {-1 1} {
        set y [expr {$clamp_y + $side * $edge}]
        rect m1 [expr {$cx-0.2}] [expr {$y-$side*0.05}] [expr {$cx+0.2}] [expr {$y+$side*0.39}]
        rect m1 [expr {$cx-0.385}] [expr {$y+$side*0.16}] [expr {$cx+0.385}] [expr {$y+$side*0.39}]
    }
    rect m1 [expr {$cx-0.2}] [expr {$fb_y-0.22}] [expr {$cx+0.2}] [expr {$clamp_y-$edge}]
    stack 1 3 $cx $fb_y
    set strap_high [expr {$clamp_y+$edge-0.2}]
    set riser_x [expr {$cx - $sign * 1.3}]
    rect m2 [expr {$riser_x-$sign*0.3}] [expr {$clamp_y+0.25}] [expr {$cx+$sign*($pitch_lvt+0.3)}] $strap_high
    foreach column {-1 1} {
        set column_x [expr {$cx + $column * $pitch_lvt}]
        rect via1 [expr {$column_x-0.13}] [expr {$clamp_y+0.35}] [expr {$column_x+0.13}] [expr {$strap_high-0.1}]
    }
    set riser_top [expr {($clamp_y + $strap_high) / 2.0 + 0.1}]
    stack 2 4 $riser_x $riser_top
    rect m4 [expr {$riser_x-0.3}] $cf_y [expr {$riser_x+0.3}] $riser_top

    set fb_name [expr {$who eq "m" ? "fb" : "fbr"}]
    label_on $fb_name m3 [expr {$cx-0.5}] [expr {$fb_y-0.4}] [expr {$cx+0.5}] [expr {$fb_y+0.4}]
}

# Dummy input load and cascode-gate capacitor outside the ring, on the right

lassign $cdum_at cx cy
place $cdum_cell cdum $cx $cy
# bottom plate straight down to the pdr pad, on the side away from ref
set plate_x [expr {$cx - 0.73}]
rect m3 [expr {$plate_x-1.0}] [expr {$pdr_y-0.5}] [expr {$plate_x+1.0}] [expr {$cy-$cdum_side/2.0}]
label_on pdr m3 [expr {$plate_x-1.0}] [expr {$pdr_y-0.5}] [expr {$plate_x+1.0}] [expr {$pdr_y+0.5}]

lassign $cbc_at bx by
place $cbc_cell cbc $bx $by
set ibc_x [expr {$right + 0.6}]
via via2 $ibc_x $m2_bottom 0.3 0.3
rect m3 [expr {$ibc_x-0.3}] [expr {$m2_bottom-0.2}] [expr {$ibc_x+0.3}] [expr {$by+0.3}]
stack 3 4 $ibc_x $by
rect m4 [expr {$ibc_x-0.3}] [expr {$by-0.3}] [expr {$bx-1.0}] [expr {$by+0.3}]
rect m3 [expr {$bx-$cbc_side/2.0-0.93}] [expr {$by+3.0}] [expr {$right-0.4}] [expr {$by+4.0}]
stack 1 3 [expr {$right-0.4}] [expr {$by+3.5}]
label_on ibc m3 [expr {$ibc_x-0.3}] [expr {$by-2.0}] [expr {$ibc_x+0.3}] [expr {$by-1.0}]

# Cascode replica: diode inside the ring at the end of the cascode row, its
# two load stripes outside

lassign $rep_at rx ry
mos $rep_cell m2_rep 1 $pitch_lvt $rep_w $rx $ry 0
# a single finger has its columns 0.22 um either side of the gate
rect m1 [expr {$rx-0.555}] [expr {$ry-0.3}] [expr {$rx-0.335}] [expr {$ry+0.3}]
rect m1 [expr {$rx-0.5}] [expr {$m2_bottom-0.15}] [expr {$rx+0.5}] [expr {$ry-$rep_w/2.0-0.16}]
bar_via $rx $m2_bottom
rect m1 [expr {$rx+0.06}] [expr {$ry-0.16}] [expr {$rx+0.38}] [expr {$ry+0.16}]
rect via1 [expr {$rx+0.09}] [expr {$ry-0.13}] [expr {$rx+0.35}] [expr {$ry+0.13}]
lassign $rrep_x vss_x rep_x
set rrep_pad [expr {$rrep_y - $rrep_l/2.0 - $head}]
set mid_pad [expr {$rrep_y + $rrep_l/2.0 + $head}]
place $rrep_cell rrep2 $vss_x $rrep_y
place $rrep_cell rrep1 $rep_x $rrep_y
rect m2 [expr {$rx-0.1}] [expr {$ry-0.3}] [expr {$rep_x+0.3}] [expr {$ry+0.3}]
rect m2 [expr {$rep_x-0.3}] $rrep_pad [expr {$rep_x+0.3}] [expr {$ry+0.3}]
via via1 $rep_x $rrep_pad 0.5 0.5
rect m1 [expr {$vss_x-0.6}] [expr {$mid_pad-0.5}] [expr {$rep_x+0.6}] [expr {$mid_pad+0.5}]
via via1 $vss_x $rrep_pad 0.5 0.5
rect m2 [expr {$right-0.4}] [expr {$rrep_pad-0.3}] [expr {$vss_x+0.3}] [expr {$rrep_pad+0.3}]
rect m2 [expr {$right-0.7}] [expr {$rrep_pad-0.3}] [expr {$right+0.5}] $m1_lower
via via1 [expr {$right-0.4}] $rrep_pad 0.3 0.3

# Post-amplifier: tails M5, diode M7, M6 in one row, the pair above in
# common centroid (M3 M4 M4 M3), Rs beside the pair, R_L above it

set m5 [mos $tail_cell m5 $tail_nf $pitch_tail $tail_w -$tail_x $tail_row]
mos $tail_cell m6 $tail_nf $pitch_tail $tail_w $tail_x $tail_row
set m7 [mos $mirror_cell m7 $mirror_nf $pitch_tail $mirror_w 0 $tail_row]
lassign $m5 tail_top tail_bottom tail_upper tail_lower
rect m2 -$ring_in [expr {$tail_lower-1.0}] $ring_in [expr {$tail_lower+1.0}]
via via1 -$ring_in $tail_lower 0.3 1.6
via via1 $ring_in $tail_lower 0.3 1.6
bus $tail_bottom [expr {-$tail_x-13.5}] [expr {$right+1.5}]
foreach x [list -$tail_x $tail_x] {
    foreach dx {-9 -3 3 9} {bar_via [expr {$x+$dx}] $tail_bottom}
}
# the diode's narrower fingers put its lower bar above the tails' bars
rect m1 -0.5 [expr {$tail_bottom-0.15}] 0.5 [lindex $m7 1]
bar_via 0 $tail_bottom
label_on ipa m2 [expr {$right+1.0}] [expr {$tail_bottom-0.2}] [expr {$right+1.5}] [expr {$tail_bottom+0.2}]
foreach dx {-0.8 0.8} {drop $dx $tail_upper $tail_bottom 0.4}

set pa_owner {3 4 4 3}
foreach x $pa_cells who $pa_owner index {0 1 2 3} {
    set pa($index) [mos $pa_cell m${who}_$index $pa_nf $pitch_lvt $pa_w $x $pa_row]
}
foreach sign {-1 1} end {l r} {
    set x [expr {$sign * $pa_dummy}]
    dummy $pa_end pa_end_$end 2 $pitch_lvt $pa_w $x $pa_row
    stack 1 2 $x $pa_row
    drop $x $pa_row $tail_lower
}
lassign $pa(0) pa_top pa_bottom pa_upper pa_lower

# sp and sn between the rows
set sp [expr {$tail_top + 0.75}]
set sn [expr {$tail_top + 1.75}]
# 0.8 um wide for the 1 mA of each tail
foreach net [list $sp $sn] {rect m2 [expr {-$rs_x-2.0}] [expr {$net-0.4}] [expr {$rs_x+2.0}] [expr {$net+0.4}]}
# placed clear of the pair's, Rs's and the tap lines' own m3
foreach x {4.4 9.0 19.0 21.0 24.0 27.0} {
    drop -$x $tail_upper $sp
    drop $x $tail_upper $sn
}
foreach x $pa_cells who $pa_owner {
    set net [expr {$who == 3 ? $sp : $sn}]
    foreach dx {-0.9 0.9} {drop [expr {$x+$dx}] $pa_lower $net 0.4}
}
foreach sign {-1 1} index {1 2} {
    set x [expr {$sign * $rs_x}]
    place $rs_cell rs$index $x $pa_row
    set low [expr {$pa_row - $rs_l/2.0 - $head}]
    set high [expr {$pa_row + $rs_l/2.0 + $head}]
    stack 1 2 [expr {$x-1.5}] $low
    stack 1 2 [expr {$x+1.5}] $high
    drop [expr {$x-1.5}] $low $sp
    drop [expr {$x+1.5}] $high $sn
}

# gates: an m2 run on both gate bars of every pair cell, so that M3 and M4
# are wired alike. The two M4 join on their lower runs, the two M3 by an m4
# link under the pair. Each tap rises from its TIA's tap bar in the gap
# between M3 and M4 on its own side, on m4 and then on m3 past the link, to
# the upper run beside it. No output drop then passes over the other pair's
# gate, and each riser lies alike between an outn and an outp drop.
foreach x $pa_cells who $pa_owner {
    foreach bar [list $pa_top $pa_bottom] {
        bus $bar [expr {$x-1.8}] [expr {$x+1.8}]
        bar_via $x $bar
    }
    if {$who == 3} {stack 2 4 $x $pa_bottom}
}
bus $pa_top -$tap_riser [lindex $pa_cells 1]
bus $pa_top $tap_riser [lindex $pa_cells 3]
bus $pa_bottom [lindex $pa_cells 1] [lindex $pa_cells 2]
rect m4 [expr {[lindex $pa_cells 0]-0.3}] [expr {$pa_bottom-0.3}] [expr {[lindex $pa_cells 3]+0.3}] [expr {$pa_bottom+0.3}]
# tap_r's riser meets its link, and tap_m's leaves m4 just below it, above the
# sn drop from the right tail
foreach x [list -$tap_riser $tap_riser] cross [list [expr {$pa_bottom - 0.9}] $pa_bottom] {
    stack 2 4 $x $tap_y
    rect m4 [expr {$x-0.3}] $tap_y [expr {$x+0.3}] $cross
    via via3 $x $cross 0.32 0.32
    rect m3 [expr {$x-0.2}] $cross [expr {$x+0.2}] $pa_top
    via via2 $x $pa_top 0.3 0.3
}

# drains up to the outputs, R_L heads on them. On the lower track each output
# runs over its own devices alone (outp over M4, outn over each M3), beside
# its own gate's m2. The upper track joins the two outn runs at their inner
# drops, under the R_L heads.
set rl_pad [expr {$pa_top + 1.0}]
set track_low [expr {$rl_pad + 0.45}]
set track_high [expr {$rl_pad + 1.6}]
set outp_end [expr {[lindex $pa_cells 2] + 2.9}]
rect m2 -$outp_end [expr {$track_low-0.3}] $outp_end [expr {$track_low+0.3}]
set link_end [expr {[lindex $pa_cells 3] - 0.7}]
rect m2 -$link_end [expr {$track_high-0.3}] $link_end [expr {$track_high+0.3}]
foreach x $pa_cells who $pa_owner {
    foreach dx {-0.9 0.9} {drop [expr {$x+$dx}] $pa_upper $track_low 0.4}
    if {$who == 3} {
        rect m2 [expr {$x-1.1}] [expr {$track_low-0.3}] [expr {$x+1.1}] [expr {$track_low+0.3}]
        set dx [expr {$x < 0 ? 0.9 : -0.9}]
        drop [expr {$x+$dx}] $track_low $track_high 0.4
    }
}
set rl_y [expr {$rl_pad + $rl_l/2.0 + $head_end}]
set rl_top [expr {$rl_y + $rl_l/2.0 + $head}]
# outp's vias stay on its own run, clear of the outn run beside it
foreach sign {-1 1} out {outn outp} coil {ln lp} track [list $track_high $track_low] vias {{-1.8 0 1.8} {-2.2 -1.0 0.2}} {
    set x [expr {$sign * [lindex $rb_x 0]}]
    place $rl_cell rl_$out $x $rl_y
    foreach dx $vias {via via1 [expr {$x+$dx}] $track 0.8 0.3}
    label_on $out m2 [expr {$x-0.3}] [expr {$track-0.2}] [expr {$x+0.3}] [expr {$track+0.2}]
    stack 1 5 $x $rl_top
    rect m5 [expr {$x-1.5}] [expr {$rl_top-1.5}] [expr {$x+1.5}] [expr {$rl_top+1.5}]
    label_on $coil m5 [expr {$x-1.5}] [expr {$rl_top-1.5}] [expr {$x+1.5}] [expr {$rl_top+1.5}]
}

# Supply and ground ports. No device of the core uses vdd: the loads return
# through the coils, so the vdd pin is a lone pad.
rect m1 [expr {$left+0.1}] [expr {$bottom+0.1}] [expr {$left+0.7}] [expr {$bottom+0.7}]
label_on vss m1 [expr {$left+0.1}] [expr {$bottom+0.1}] [expr {$left+0.7}] [expr {$bottom+0.7}]
rect m2 [expr {$left+2.0}] [expr {$top+0.6}] [expr {$left+3.0}] [expr {$top+1.6}]
label_on vdd m2 [expr {$left+2.0}] [expr {$top+0.6}] [expr {$left+3.0}] [expr {$top+1.6}]

file mkdir build/gds
gds write build/gds/tia_core.gds
quit -noprompt
