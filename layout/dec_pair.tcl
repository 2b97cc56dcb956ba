# Decision pair layout

set gds_path build/layout/dec_pair.gds
set tail_pitch 0.79

# Coordinates are in um on the 5 nm internal grid that the kit's magicrc sets up
if {abs([cif scale out] - 0.005) > 1e-6} { error "the internal grid is not 5 nm" }

# Paint and contact helpers
proc um {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc mcon {x y} {
    pad li $x $y 0.085 0.085
    pad m1 $x $y 0.145 0.145
    pad mcon $x $y 0.085 0.085
}

proc via1 {x y} {
    pad m1 $x $y 0.16 0.16
    pad m2 $x $y 0.16 0.16
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.2 0.2
    pad m3 $x $y 0.2 0.2
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.2 0.2
    pad m4 $x $y 0.2 0.2
    pad via3 $x $y 0.16 0.16
}

# li up to metal3 at one point
proc stack {x y {top 3}} {
    mcon $x $y
    via1 $x $y
    if {$top >= 3} { via2 $x $y }
}

# Wires: horizontal at y from x1 to x2, vertical at x from y1 to y2
proc hwire {layer y x1 x2 width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# Device cells from the kit's generators, one per parameter set
proc device {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    # Offset of the gate centre from the cell origin, for lining up diffusions
    box values -20000 -20000 20000 20000
    select area nfet
    set gate [select bbox]
    select clear
    if {[llength $gate] == 4} {
        set ::gate_offset($name) [expr {([lindex $gate 1] + [lindex $gate 3]) / 400.0}]
    }
}

proc place {name x y {orientation ""}} {
    set command [list getcell $name]
    if {$orientation ne ""} { lappend command $orientation }
    eval [concat $command [list child 0 0 parent [um $x] [um $y]]]
}

# Place a device so that its diffusion spans y0 to y0 + width
proc place_finger {name x y0 width} {
    place $name $x [expr {$y0 + $width / 2.0 - $::gate_offset($name)}]
}

# Fingers of width 2, 4 and 7 um, L = 0.15, gate contact at the top (t) or bottom (b)
foreach width {2 4 7} {
    foreach {side top bottom} {t 1 0 b 0 1} {
        device finger${width}$side sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf 1 guard 0 topc $top botc $bottom \
            viagate 0 gate_to_diffcont 0.165]
    }
}

# Tails: fingers of 4 / 0.5 um with contacts at the top, four in a latch and twelve in the buffer
foreach fingers {4 12} {
    device tail$fingers sky130_fd_pr__nfet_01v8 [list w 4 l 0.5 nf $fingers guard 0 topc 1 botc 0 viagate 0]
}

# Latch loads: two resistors between two dummies, in one guard ring.
# The schematic's L = 3.2 um is the body between the heads; the kit's model adds about 220 ohm of heads
# and contacts to the 780 ohm body, so each load is 1.0 kohm as drawn.
device loads sky130_fd_pr__res_high_po_1p41 {l 3.2 nx 4 guard 1}

# Poly contact to li, for dummy poly
proc polycontact {x y} {
    pad poly $x $y 0.165 0.165
    pad li $x $y 0.165 0.085
    pad pc $x $y 0.085 0.085
}

# Pair geometry about its centre: A B | B A in two diffusions, dummy poly at both ends and in the break.
# Dummy poly must keep 0.075 um from the diffusion, so it lies 0.54 um from the outer gates, not at the 0.48 um pitch.
set pair_fingers {-1.02 -0.54 0.54 1.02}
set pair_dummies {-1.56 0 1.56}
set drain_a {-1.26 1.26}
set drain_b {-0.30 0.30}
set sources {-0.78 0.78}

# Differential pair with a common source: A gates contacted at the top, B gates at the bottom.
# The A strap leaves at a_exit and the B strap, on a lower track, at b_exit.
# Each finger has its drain at the end of its diffusion and shares its source with its neighbour, so A and B
# see the same diffusion edges and drain area. The dummy poly hangs from a poly bar tied to the source on the
# side away from b_exit.
proc pair {xc y0 width a_exit b_exit} {
    set top [expr {$y0 + $width}]
    foreach offset $::pair_fingers role {t b b t} {
        place_finger finger${width}$role [expr {$xc + $offset}] $y0 $width
    }

    # Dummy poly on a bar below the B gate contacts
    foreach offset $::pair_dummies {
        set x [expr {$xc + $offset}]
        rect poly [expr {$x - 0.075}] [expr {$y0 - 0.98}] [expr {$x + 0.075}] [expr {$top + 0.13}]
    }
    rect poly [expr {$xc - 1.635}] [expr {$y0 - 0.98}] [expr {$xc + 1.635}] [expr {$y0 - 0.65}]
    set tie [expr {$xc + ($b_exit < $xc ? 0.78 : -0.78)}]
    polycontact $tie [expr {$y0 - 0.815}]
    mcon $tie [expr {$y0 - 0.815}]
    vwire m1 $tie [expr {$y0 - 0.96}] $y0 0.29

    # A strap
    set a_left [expr {min($a_exit, $xc - 1.185)}]
    set a_right [expr {max($a_exit, $xc + 1.185)}]
    rect li $a_left [expr {$top + 0.19}] $a_right [expr {$top + 0.36}]

    # B strap and its lower track
    rect li [expr {$xc - 0.705}] [expr {$y0 - 0.36}] [expr {$xc + 0.705}] [expr {$y0 - 0.19}]
    rect li [expr {$xc - 0.165}] [expr {$y0 - 0.70}] [expr {$xc + 0.165}] [expr {$y0 - 0.19}]
    rect li [expr {min($b_exit, $xc)}] [expr {$y0 - 0.70}] [expr {max($b_exit, $xc)}] [expr {$y0 - 0.53}]
}

# Strips of a pair drawn on up or down in metal1; sources wider, to merge with the dummy tie
proc strip {x y1 y2} { vwire m1 $x $y1 $y2 0.23 }
proc source_strip {x y1 y2} { vwire m1 $x $y1 $y2 0.29 }
proc offsets {xc list} { lmap offset $list { expr {$xc + $offset} } }

# Tail: fingers to vbn at the top, dummy poly at both ends tied to vss at the bottom.
# Strip j lies at xc + j * pitch; even strips are vss, odd ones the tail node. The dummy poly has the gate length
# and lies 0.865 um from the outer gate, the nearest the poly-to-diffusion spacing allows.
proc tail {xc y0 fingers vbn_left vbn_right} {
    set width 4
    place_finger tail$fingers $xc $y0 $width
    set top [expr {$y0 + $width}]
    set reach [expr {($fingers - 1) / 2.0 * $::tail_pitch}]
    rect li [expr {min($vbn_left, $xc - $reach - 0.25)}] [expr {$top + 0.19}] \
        [expr {max($vbn_right, $xc + $reach + 0.25)}] [expr {$top + 0.36}]
    foreach side {-1 1} {
        set dummy [expr {$xc + $side * ($reach + 0.865)}]
        set outer [expr {$xc + $side * ($reach + 0.395)}]
        rect poly [expr {$dummy - 0.25}] [expr {$y0 - 0.44}] [expr {$dummy + 0.25}] [expr {$top + 0.13}]
        polycontact $dummy [expr {$y0 - 0.275}]
        mcon $dummy [expr {$y0 - 0.275}]
        rect m1 [expr {min($dummy, $outer) - 0.145}] [expr {$y0 - 0.42}] [expr {max($dummy, $outer) + 0.145}] $y0
    }
}
proc tail_strip_x {xc index} { return [expr {$xc + $index * $::tail_pitch}] }

# Substrate ring of p+ tap, contacted to li all round
proc ring {x1 y1 x2 y2} {
    set w 0.41
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect li $a $b $c $d
    }
    set h [expr {$w / 2.0}]
    rect psc [expr {$x1 + $h - 0.085}] [expr {$y1 + $h - 0.085}] [expr {$x2 - $h + 0.085}] [expr {$y1 + $h + 0.085}]
    rect psc [expr {$x1 + $h - 0.085}] [expr {$y2 - $h - 0.085}] [expr {$x2 - $h + 0.085}] [expr {$y2 - $h + 0.085}]
    rect psc [expr {$x1 + $h - 0.085}] [expr {$y1 + $h - 0.085}] [expr {$x1 + $h + 0.085}] [expr {$y2 - $h + 0.085}]
    rect psc [expr {$x2 - $h - 0.085}] [expr {$y1 + $h - 0.085}] [expr {$x2 - $h + 0.085}] [expr {$y2 - $h + 0.085}]
}

# Latch column, 11 um wide: input on the left, output on the right, clock taps in metal3 on the right
set column 11.0
set y_tail 1.4
set y_clock 7.2
set y_track 13.9
set y_hold 17.6
set y_ip 16.175
set y_in 13.285
set y_ck_hold 6.585
set y_ck_track 11.475
set y_vbn 5.675
set y_vdd 35.3
set x_ck_track 9.0
set x_ck_hold 9.7

load latch -silent
set xc 5.5
set bar_left [expr {$xc - 1.375}]
set bar_right [expr {$xc + 1.375}]

# Rails and substrate ring
ring 0.2 0.2 10.8 25.81
hwire m1 0.405 0 $column 0.61
foreach x {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0} { mcon $x 0.405 }
hwire m1 $y_vdd 0 $column 0.6
hwire m2 $y_vbn 0 $column 0.32

# Tail and its strips: vss down to the rail, tail up to a bar under the clock pair
tail $xc $y_tail 4 $xc 9.9
foreach j {-2 0 2} { strip [tail_strip_x $xc $j] 0.5 $y_tail }
foreach j {-1 1} { strip [tail_strip_x $xc $j] [expr {$y_tail + 4}] 6.52 }
stack 9.9 $y_vbn 2
rect m1 $bar_left 6.2 $bar_right 6.52

# Clock pair: source to the tail bar, drains up to the track bar and the hold track
pair $xc $y_clock 4 $x_ck_track $x_ck_hold
foreach x [offsets $xc $sources] { source_strip $x 6.2 $y_clock }
foreach x [offsets $xc $drain_a] { strip $x [expr {$y_clock + 4}] 12.92 }
foreach x [offsets $xc $drain_b] { strip $x [expr {$y_clock + 4}] 12.32; via1 $x 12.16 }
stack $x_ck_track $y_ck_track
stack $x_ck_hold $y_ck_hold
foreach x [list $x_ck_track $x_ck_hold] { vwire m3 $x [expr {$y_ck_hold - 0.2}] [expr {$y_ck_track + 0.2}] 0.3 }
hwire m2 12.16 [expr {$xc - 0.46}] 8.5 0.32
rect m1 $bar_left 12.6 $bar_right 12.92

# Track pair: source down to the track bar, drains up to the hold pair, gates from the left
pair $xc $y_track 2 1.2 1.2
foreach x [offsets $xc $sources] { source_strip $x 12.6 $y_track }
foreach x [offsets $xc [concat $drain_a $drain_b]] { strip $x [expr {$y_track + 2}] $y_hold }
stack 1.2 $y_ip 2
stack 1.2 $y_in 2
hwire m2 $y_ip 0 1.2 0.32
hwire m2 $y_in 0 1.2 0.32

# Hold pair: source, outp and outn on metal2 across the fingers
pair $xc $y_hold 7 8.45 2.5
foreach x [offsets $xc $sources] { via1 $x 18.2 }
foreach x [offsets $xc $drain_b] { via1 $x 19.35 }
foreach x [offsets $xc $drain_a] { via1 $x 20.5 }
hwire m2 18.2 [expr {$xc - 0.94}] 8.5 0.32
hwire m2 19.35 [expr {$xc - 0.46}] 9.9 0.32
hwire m2 20.5 2.3 9.2 0.32

# Cross coupling: A gates to outp on the right, B gates to outn on the left
vwire li 8.45 19.35 [expr {$y_hold + 7 + 0.36}] 0.23
mcon 8.45 19.35
via1 8.45 19.35
vwire li 2.5 [expr {$y_hold - 0.70}] 20.5 0.23
mcon 2.5 20.5
via1 2.5 20.5

# Hold source down to the hold track
via2 8.3 18.2
via2 8.3 12.16
vwire m3 8.3 12.16 18.2 0.3

# Outputs down to the next column's inputs
via2 9.0 20.5
via2 9.0 $y_in
vwire m3 9.0 $y_in 20.5 0.3
hwire m2 $y_in 9.0 $column 0.32
via2 9.7 19.35
via2 9.7 $y_ip
vwire m3 9.7 $y_ip 19.35 0.3
hwire m2 $y_ip 9.7 $column 0.32

# Loads: tops to vdd, bottoms to outn and outp, dummies to the ring
set load_y 30.43
place loads $xc $load_y
foreach x {4.555 6.445} {
    rect m1 [expr {$x - 0.655}] [expr {$load_y + 3.65}] [expr {$x + 0.655}] [expr {$y_vdd - 0.3}]
    via1 $x 27.3
    via2 $x 27.3
}
vwire m3 4.555 20.5 27.3 0.3
via2 4.555 20.5
vwire m3 6.445 19.35 27.3 0.3
via2 6.445 19.35
foreach x {2.665 8.335} ring_x {1.395 9.605} {
    foreach y [list [expr {$load_y - 2.6}] [expr {$load_y + 2.6}]] {
        hwire m1 $y $ring_x $x 0.4
        mcon $ring_x $y
    }
}
rect li 2.0 25.81 2.4 26.1
rect li 8.6 25.81 9.0 26.1

# Buffer column, 26 um wide: the tail of twelve, the clock pair, its loads, and the vbn MIM above them
set buffer_width 26.0
set xc 13.0
set x_clkn [expr {$xc - 1.9}]
set x_clkp [expr {$xc + 1.9}]
set x_ckp [expr {$xc - 3.3}]
set x_ckn [expr {$xc + 3.3}]
set jog 0.9

# Buffer loads on 2.85 um poly: the heads add about 115 ohm to each, within R1's 257 ohm and R2's and R3's 348 ohm
device buffer_top sky130_fd_pr__res_high_po_2p85 {l 1.0 nx 3 guard 1}
device buffer_loads sky130_fd_pr__res_high_po_2p85 {l 1.8 nx 4 guard 1}
device decoupling sky130_fd_pr__cap_mim_m3_1 {w 15 l 15}

load buffer -silent

# Rails and substrate ring
ring 0.2 0.2 25.8 12.7
hwire m1 0.405 0 $buffer_width 0.61
for {set x 1.0} {$x < 25.5} {set x [expr {$x + 1.0}]} { mcon $x 0.405 }
hwire m1 $y_vdd 0 $buffer_width 0.6
hwire m2 $y_vbn 0 $buffer_width 0.32

# Tail, with its vbn contacts beyond the ends of the tail bar
tail $xc $y_tail 12 [expr {$xc - 5.6}] [expr {$xc + 5.6}]
foreach j {-6 -4 -2 0 2 4 6} { strip [tail_strip_x $xc $j] 0.5 $y_tail }
foreach j {-5 -3 -1 1 3 5} { strip [tail_strip_x $xc $j] [expr {$y_tail + 4}] 6.52 }
foreach x [list [expr {$xc - 5.6}] [expr {$xc + 5.6}]] { stack $x $y_vbn 2 }
rect m1 [expr {[tail_strip_x $xc -5] - 0.115}] 6.2 [expr {[tail_strip_x $xc 5] + 0.115}] 6.52

# Clock pair: A is M1 (clkn, gate ckp), B is M2 (clkp, gate ckn)
pair $xc $y_clock 4 $x_ckp $x_ckn
foreach x [offsets $xc $sources] { source_strip $x 6.2 $y_clock }
foreach x [offsets $xc $drain_a] { via1 $x 10.7 }
foreach x [offsets $xc $drain_b] { via1 $x 9.7 }
hwire m2 10.7 [expr {$xc - 2.1}] [expr {$xc + 2.1}] 0.32
hwire m2 9.7 [expr {$xc - 2.1}] [expr {$xc + 2.1}] 0.32
via2 $x_clkn 10.7
vwire m3 $x_clkn [expr {$y_ck_hold - 0.2}] 10.9 0.3
via2 $x_clkp 9.7
vwire m3 $x_clkp [expr {$y_ck_hold - 0.2}] [expr {$y_ck_track + $jog + 0.2}] 0.3
strip [expr {$xc - 1.26}] [expr {$y_clock + 4}] 14.0
strip [expr {$xc + 0.30}] [expr {$y_clock + 4}] 14.0

# Clock inputs down to the bottom edge in metal3
stack $x_ckp $y_ck_track
vwire m3 $x_ckp 0 $y_ck_track 0.3
# ckn rises in li past the tail bar before it turns down in metal3
vwire li $x_ckn [expr {$y_ck_hold - 0.085}] 8.0 0.23
stack $x_ckn 8.0
vwire m3 $x_ckn 0 8.0 0.3

# Loads: R2 and R3 in the lower array, R1 above them, dummies to their rings
set loads_y 16.63
set top_y 23.83
place buffer_loads $xc $loads_y
place buffer_top $xc $top_y
rect m1 [expr {$xc - 3.07}] [expr {$loads_y + 1.37}] [expr {$xc + 3.07}] [expr {$loads_y + 2.92}]
rect m1 [expr {$xc - 0.6}] [expr {$loads_y + 2.8}] [expr {$xc + 0.6}] [expr {$top_y - 2.4}]
rect m1 [expr {$xc - 1.405}] [expr {$top_y + 2.2}] [expr {$xc + 1.405}] [expr {$y_vdd - 0.3}]
foreach side {-1 1} {
    foreach y [list [expr {$loads_y - 1.9}] [expr {$loads_y + 1.9}]] {
        hwire m1 $y [expr {$xc + $side * 4.995}] [expr {$xc + $side * 6.985}] 0.4
        mcon [expr {$xc + $side * 6.985}] $y
    }
    foreach y [list [expr {$top_y - 1.5}] [expr {$top_y + 1.5}]] {
        hwire m1 $y [expr {$xc + $side * 3.33}] [expr {$xc + $side * 5.32}] 0.4
        mcon [expr {$xc + $side * 5.32}] $y
    }
    rect li [expr {$xc + $side * 6.0}] 12.7 [expr {$xc + $side * 6.5}] 13.0
    rect li [expr {$xc + $side * 4.0}] [expr {$loads_y + 3.63}] [expr {$xc + $side * 4.5}] [expr {$top_y - 3.23}]
}

# MIM over the loads: top plate to vbn on the left, bottom plate to vss on the right.
# Other metal3 must keep 1.34 um from the bottom plate, so the vbn drop leaves from a metal4 tab.
set mim_y 22.0
set x_mim_vbn [expr {$xc - 10.2}]
place decoupling $xc $mim_y
rect m4 [expr {$x_mim_vbn - 0.25}] 15.0 [expr {$xc - 7.9}] 15.6
via3 $x_mim_vbn 15.3
vwire m3 $x_mim_vbn $y_vbn 15.3 0.3
via2 $x_mim_vbn $y_vbn
vwire m3 [expr {$xc + 8.1}] 0.405 [expr {$mim_y - 7.6}] 0.5
via2 [expr {$xc + 8.1}] 0.405
via1 [expr {$xc + 8.1}] 0.405

# Block: phase 0 mirrored on the left, phase 1 on the right, each from its master outwards
set left [expr {4 * $column}]
set right [expr {$left + $buffer_width}]
set width [expr {$right + 4 * $column}]
set y_hi $y_ck_track
set y_lo $y_ck_hold
load dec_pair -silent
place buffer $left 0
for {set index 0} {$index < 4} {incr index} {
    place latch [expr {$left - $index * $column}] 0 h
    place latch [expr {$right + $index * $column}] 0
}

# Clock taps: each latch's track and hold gates on the low and high lines, alternating from latch to latch
for {set index 0} {$index < 4} {incr index} {
    set track_y [expr {$index % 2 == 0 ? $y_lo : $y_hi}]
    set hold_y [expr {$index % 2 == 0 ? $y_hi : $y_lo}]
    foreach origin [list [expr {$left - $index * $column}] [expr {$right + $index * $column}]] side {-1 1} {
        via3 [expr {$origin + $side * $x_ck_track}] $track_y
        via3 [expr {$origin + $side * $x_ck_hold}] $hold_y
    }
}

# Clock tree: mirrored halves of equal length; clkn runs low on the left and high on the right, clkp the other way
set end [expr {$column - $x_ck_hold - 0.25}]
set node_n [expr {$left + $x_clkn}]
set node_p [expr {$left + $x_clkp}]
set jog_left [expr {$left + $xc - 2.8}]
set jog_right [expr {$left + $xc + 2.8}]
hwire m4 $y_lo $end [expr {$node_n + 0.25}] 0.5
via3 $node_n $y_lo
hwire m4 $y_lo [expr {$node_p - 0.25}] [expr {$width - $end}] 0.5
via3 $node_p $y_lo
hwire m4 $y_hi $end [expr {$jog_left + 0.25}] 0.5
vwire m4 $jog_left $y_hi [expr {$y_hi + $jog}] 0.5
hwire m4 [expr {$y_hi + $jog}] [expr {$jog_left - 0.25}] [expr {$node_p + 0.25}] 0.5
via3 $node_p [expr {$y_hi + $jog}]
hwire m4 $y_hi [expr {$jog_right - 0.25}] [expr {$width - $end}] 0.5
vwire m4 $jog_right [expr {$y_hi - $jog}] $y_hi 0.5
hwire m4 [expr {$y_hi - $jog}] [expr {$node_n - 0.25}] [expr {$jog_right + 0.25}] 0.5
via3 $node_n [expr {$y_hi - $jog}]

# Data inputs across the buffer column to both masters
hwire m2 $y_ip $left $right 0.32
hwire m2 $y_in $left $right 0.32

# Supply straps
# The met1 rails alone reached 3.6 mA/um at ff, over the kit's 2.8 mA/um. A 1.7 um metal2 strap on each rail,
# stitched every 0.5 um, keeps a rail fed from any one of its pins within that limit and each via1 within 0.29 mA.
rect m2 0 0 $width 1.7
rect m2 0 33.9 $width 35.6
set mim_drop [expr {$left + $xc + 8.1}]
for {set x 0.25} {$x < $width} {set x [expr {$x + 0.5}]} {
    via1 $x $y_vdd
    # The MIM's vss drop has its own via1 here, and a second one beside it would merge into an oversized cut
    if {abs($x - $mim_drop) > 0.4} { via1 $x 0.405 }
}

# Ports
# A label must sit on a shape of the top cell, so each port gets a short piece of its own wire here
proc port {name x y layer half_width half_height} {
    pad $layer $x $y $half_width $half_height
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
set middle [expr {$left + $xc}]
port dp $middle $y_ip m2 0.3 0.16
port dn $middle $y_in m2 0.3 0.16
port ckp [expr {$left + $x_ckp}] 0.3 m3 0.15 0.3
port ckn [expr {$left + $x_ckn}] 0.3 m3 0.15 0.3
port d0p 0.3 $y_ip m2 0.3 0.16
port d0n 0.3 $y_in m2 0.3 0.16
port d1p [expr {$width - 0.3}] $y_ip m2 0.3 0.16
port d1n [expr {$width - 0.3}] $y_in m2 0.3 0.16
port vbn $middle $y_vbn m2 0.3 0.16
# Supply pins at both ends and the middle
foreach x [list 0.3 $middle [expr {$width - 0.3}]] {
    port vdd $x 34.75 m2 0.3 0.3
    port vss $x 0.85 m2 0.3 0.3
}

file mkdir [file dirname $gds_path]
select top cell
gds write $gds_path
quit -noprompt
