# SIZES
set unit_side 2.25          ;# Cu, cap_cmim 2.25 x 2.25 um
set bridge_side 2.5         ;# Cb, sized in cells/cdac.spice
set csr_side 2.655          ;# C_sR
set hold_side 25.8          ;# C_h
set switch_l 0.4
# name, {wn wp}, t1 and t2 as in the schematic, NMOS and PMOS gates; north to south
set switches {
    sp  {0.5 1.0}  vg   vcm   pk  pkb
    rx  {1.0 2.0}  vcm  x     rx  rxb
    sx  {2.0 4.0}  x    vg    sx  sxb
    sa  {1.0 2.0}  vg   a     sa  sab
    ra  {1.0 2.0}  a    vcm   ra  rab
    rh  {1.7 3.4}  vcm  vcmh  rx  rxb
    lh  {3.4 6.8}  vcmh vcm   vss vdd
}

# GRID
# One pitch for every site of the array, so that each unit sees the same neighbours.
set pitch 4.14
set strap 2.0               ;# TopMetal1 row straps, wide enough for a TopVia2

# MSB array: 9 x 7 sites, centre (4, 4) holds b4
set msb_cols 9
set msb_rows 7

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Via stacks between two metals; v5 and v6 need wide landings
proc via {level x y} {
    switch $level {
        1 { square m1 $x $y 0.2; square m2 $x $y 0.2; square via1 $x $y 0.15 }
        2 { square m2 $x $y 0.2; square m3 $x $y 0.2; square via2 $x $y 0.15 }
        3 { square m3 $x $y 0.2; square m4 $x $y 0.2; square via3 $x $y 0.15 }
        4 { square m4 $x $y 0.2; square m5 $x $y 0.2; square via4 $x $y 0.15 }
        5 { square m5 $x $y 0.41; square m6 $x $y 1.0; square via5 $x $y 0.31 }
        6 { square m6 $x $y 1.0; square m7 $x $y 1.0; square via6 $x $y 0.95 }
    }
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

# DEVICES
set cell_unit [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side]
set cell_bridge [magic::gencell_makecell sg13g2::cap_cmim w $bridge_side l $bridge_side]
set cell_csr [magic::gencell_makecell sg13g2::cap_cmim w $csr_side l $csr_side]
set cell_hold [magic::gencell_makecell sg13g2::cap_cmim w $hold_side l $hold_side]

cellname create cdac
load cdac
tech unlock *

# SITE ASSIGNMENT
# Point-symmetric pairs about the centre of each segment, nearest pairs first, each
# pair to the bit furthest behind its share, so every bit spreads over all radii.
proc spread {pairs targets} {
    set total 0
    foreach {bit count} $targets { incr total $count }
    set given [dict create]
    foreach {bit count} $targets { dict set given $bit 0 }
    set order {}
    set index 0
    foreach pair $pairs {
        incr index
        set best ""
        set lag -1e9
        foreach {bit count} $targets {
            set behind [expr {double($count) * $index / $total - [dict get $given $bit]}]
            if {$behind > $lag && [dict get $given $bit] < $count} { set lag $behind; set best $bit }
        }
        dict incr given $best
        lappend order $best
    }
    return $order
}

proc pairs_by_radius {sites centre_c centre_r} {
    set keyed {}
    foreach site $sites {
        lassign $site c r
        set dc [expr {$c - $centre_c}]
        set dr [expr {$r - $centre_r}]
        lappend keyed [list [expr {$dc * $dc + $dr * $dr}] [expr {atan2($dr, $dc)}] $c $r]
    }
    set pairs {}
    foreach item [lsort -real -index 0 [lsort -real -index 1 $keyed]] {
        lappend pairs [lrange $item 2 3]
    }
    return $pairs
}

# MSB: one site of each pair in the upper half, the centre apart
set half {}
for {set r 1} {$r <= $msb_rows} {incr r} {
    for {set c 0} {$c < $msb_cols} {incr c} {
        if {$r > 4 || ($r == 4 && $c > 4)} { lappend half [list $c $r] }
    }
}
set msb_pairs [pairs_by_radius $half 4 4]
set msb_bits [spread $msb_pairs {b9 16 b8 8 b7 4 b6 2 b5 1}]
set role(4,4) b4
foreach pair $msb_pairs bit $msb_bits {
    lassign $pair c r
    set role($c,$r) $bit
    set role([expr {8 - $c}],[expr {8 - $r}]) $bit
}

# LSB: 2 x 8 sites in columns 1 to 8, rows -1 and -2, centre (4.5, -1.5); the most
# central pair holds b0 and the LSB dummy
set half {}
for {set c 1} {$c <= 8} {incr c} { lappend half [list $c -1] }
set lsb_pairs [pairs_by_radius $half 4.5 -1.5]
set lsb_bits [spread [lrange $lsb_pairs 1 end] {b3 4 b2 2 b1 1}]
lassign [lindex $lsb_pairs 0] c r
set role($c,$r) b0
set role([expr {9 - $c}],[expr {-3 - $r}]) ldum
foreach pair [lrange $lsb_pairs 1 end] bit $lsb_bits {
    lassign $pair c r
    set role($c,$r) $bit
    set role([expr {9 - $c}],[expr {-3 - $r}]) $bit
}

# The bridge sits in the fence row under the MSB segment, with dummies on its
# other three sides, and C_sR in column 0 below a dummy, away from the bridge.
set role(0,0) bridge
set role(0,-2) csr

# BOTTOM-PLATE LINES
# Metal3 under each column, one line a bit, so that every unit sees the same lines,
# under a Metal4 plane on vss that hides them from x and a. Each unit reaches its
# line through a hole in the plane.
set msb_lines {b9 b8 b7 b6 b5 b4}
set lsb_lines {b3 b2 b1 b0 ldum bref}
set line_pitch 0.6
proc line_x {lines bit} {
    set index [lsearch $lines $bit]
    return [expr {($index - (([llength $lines] - 1) / 2.0)) * $::line_pitch}]
}

# ARRAY
for {set r -3} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 9} {incr c} {
        set x [expr {$c * $pitch}]
        set y [expr {$r * $pitch}]
        if {![info exists role($c,$r)]} { set role($c,$r) dummy }
        switch $role($c,$r) {
            bridge { place $cell_bridge $x $y }
            csr    { place $cell_csr $x $y }
            default { place $cell_unit $x $y }
        }
    }
}

# Plane over the line areas; the fence row stays open for the bridge's a route
set band [expr {$unit_side / 2.0 + 0.3}]
set half_pitch [expr {$pitch / 2.0}]
set plane_w [expr {-$half_pitch - 0.15}]
set plane_e [expr {8 * $pitch + $half_pitch + 0.15}]
rect m4 $plane_w [expr {$half_pitch - 0.1}] $plane_e [expr {8 * $pitch + $half_pitch}]
rect m4 $plane_w [expr {-3 * $pitch - $half_pitch}] $plane_e -$half_pitch

# Unit bottom plates down to their lines, in the south band of the plate; the LSB
# dummy lands on the plane itself
set drops {}
for {set r -2} {$r <= 7} {incr r} {
    for {set c 0} {$c <= 8} {incr c} {
        set bit $role($c,$r)
        set x [expr {$c * $pitch}]
        set y [expr {$r * $pitch}]
        if {[lsearch $msb_lines $bit] >= 0} {
            lappend drops [list [expr {$x + [line_x $msb_lines $bit]}] [expr {$y - $band}] 1]
        } elseif {$bit eq "ldum"} {
            lappend drops [list [expr {$x + [line_x $lsb_lines $bit]}] [expr {$y - $band}] 0]
        } elseif {[lsearch $lsb_lines $bit] >= 0} {
            lappend drops [list [expr {$x + [line_x $lsb_lines $bit]}] [expr {$y - $band}] 1]
        } elseif {$bit eq "csr"} {
            lappend drops [list [expr {$x + [line_x $lsb_lines bref]}] [expr {$y - $csr_side / 2.0 - 0.3}] 1]
        }
    }
}
foreach drop $drops {
    lassign $drop x y hole
    if {$hole} {
        box values [um [expr {$x - 0.45}]] [um [expr {$y - 0.45}]] [um [expr {$x + 0.45}]] [um [expr {$y + 0.45}]]
        erase m4
        via 3 $x $y
    }
    via 4 $x $y
}

# plane to the dummy plates of the top and bottom rows
for {set c 0} {$c <= 8} {incr c} {
    via 4 [expr {$c * $pitch}] [expr {8 * $pitch - $band}]
    via 4 [expr {$c * $pitch}] [expr {-3 * $pitch + $band}]
}

# MSB lines run north under the top dummy row to Metal2 buses, which leave east
set north [expr {8 * $pitch}]
set east [expr {9 * $pitch + 3.0}]
foreach bit $msb_lines {
    set bus_y [expr {$north + [line_x $msb_lines $bit]}]
    rect m2 [expr {[line_x $msb_lines b9] - 0.15}] [expr {$bus_y - 0.15}] $east [expr {$bus_y + 0.15}]
    for {set c 0} {$c <= 8} {incr c} {
        set x [expr {$c * $pitch + [line_x $msb_lines $bit]}]
        rect m3 [expr {$x - 0.15}] [expr {$pitch - $band}] [expr {$x + 0.15}] $bus_y
        via 2 $x $bus_y
    }
    pin $bit m2 [expr {$east - 0.2}] $bus_y
}

# LSB lines run south under the bottom dummy row, where bref from C_sR joins them
set south [expr {-3 * $pitch}]
foreach bit {b3 b2 b1 b0 bref} {
    set bus_y [expr {$south - [line_x $lsb_lines $bit]}]
    rect m2 [expr {-0.15 + [line_x $lsb_lines bref]}] [expr {$bus_y - 0.15}] $east [expr {$bus_y + 0.15}]
    set columns {1 2 3 4 5 6 7 8}
    set top [expr {-$pitch - $band}]
    if {$bit eq "bref"} {
        set columns {0}
        set top [expr {-2 * $pitch - $csr_side / 2.0 - 0.3}]
    }
    foreach c $columns {
        set x [expr {$c * $pitch + [line_x $lsb_lines $bit]}]
        rect m3 [expr {$x - 0.15}] $bus_y [expr {$x + 0.15}] $top
        via 2 $x $bus_y
    }
    pin $bit m2 [expr {$east - 0.2}] $bus_y
}

# DUMMY PLATES
# Metal5 links between neighbouring dummies keep every dummy bottom plate on vss
proc is_dummy {c r} { return [expr {$::role($c,$r) eq "dummy"}] }
for {set r -3} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 9} {incr c} {
        if {![is_dummy $c $r]} continue
        set x [expr {$c * $pitch}]
        set y [expr {$r * $pitch}]
        if {$c < 9 && [is_dummy [expr {$c + 1}] $r]} {
            rect m5 $x [expr {$y - 0.5}] [expr {$x + $pitch}] [expr {$y + 0.5}]
        }
        if {$r < 8 && [is_dummy $c [expr {$r + 1}]]} {
            rect m5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + $pitch}]
        }
    }
}

# TOP PLATES
set hs [expr {$strap / 2.0}]
set reach 1.40             ;# strap beyond the end units, 1.64 um clear of the ring
set west_end [expr {-$reach}]
set east_end [expr {8 * $pitch + $reach}]

# x: one strap a row, joined by a TopMetal2 spine over column 0
for {set r 1} {$r <= $msb_rows} {incr r} {
    set y [expr {$r * $pitch}]
    rect m6 $west_end [expr {$y - $hs}] $east_end [expr {$y + $hs}]
    via 6 0 $y
}
rect m7 -$hs [expr {$pitch - $hs}] $hs [expr {7 * $pitch + $hs}]
# the bridge's top plate reaches the row above on a narrow stub, because every edge
# of TopMetal1 over the bridge's bottom plate couples x straight to a
rect m6 -0.82 0 0.82 $pitch

# a: two rows joined over column 1
set lsb_west [expr {$pitch - 1.25}]   ;# clear of the C_sR and bridge pads
foreach r {-1 -2} {
    set y [expr {$r * $pitch}]
    rect m6 $lsb_west [expr {$y - $hs}] $east_end [expr {$y + $hs}]
}
rect m6 [expr {$pitch - $hs}] [expr {-2 * $pitch}] [expr {$pitch + $hs}] [expr {-$pitch}]
via 6 $pitch [expr {-$pitch}]

# vss: ring, fence row and the dummy under the bridge
set ring_w [expr {-$pitch}]
set ring_e [expr {9 * $pitch}]
set ring_s [expr {-3 * $pitch}]
set ring_n [expr {8 * $pitch}]
rect m6 [expr {$ring_w - $hs}] [expr {$ring_s - $hs}] [expr {$ring_e + $hs}] [expr {$ring_s + $hs}]
rect m6 [expr {$ring_w - $hs}] [expr {$ring_n - $hs}] [expr {$ring_e + $hs}] [expr {$ring_n + $hs}]
rect m6 [expr {$ring_w - $hs}] [expr {$ring_s - $hs}] [expr {$ring_w + $hs}] [expr {$ring_n + $hs}]
rect m6 [expr {$ring_e - $hs}] [expr {$ring_s - $hs}] [expr {$ring_e + $hs}] [expr {$ring_n + $hs}]
rect m6 $lsb_west -$hs $ring_e $hs
rect m6 $ring_w [expr {-$pitch - $hs}] 0.925 [expr {-$pitch + $hs}]
# ring top plates to ring bottom plates, on the link west of the north-east corner
via 5 [expr {$ring_e - $pitch / 2.0}] $ring_n
pin vss m6 $ring_e [expr {$ring_n / 2.0}]

# C_sR: vg leaves west on TopMetal2
set csr_y [expr {-2 * $pitch}]
square m6 0 $csr_y [expr {$csr_side / 2.0 - 0.2}]
via 6 0 $csr_y

# SWITCHES
# Transmission gates stacked north to south west of the array, each NMOS east of its
# PMOS, both turned so that t1 is the north terminal and t2 the south one. The node
# between two neighbours is a Metal3 jumper; x, a and vg land on theirs from
# TopMetal2 at the heights of their array exits.

# columns from the array outwards, spaced by the widest device of each kind
set widest_n 0
set widest_p 0
foreach {name sizes t1 t2 gate_n gate_p} $switches {
    lassign $sizes wn wp
    if {$wn > $widest_n} { set widest_n $wn }
    if {$wp > $widest_p} { set widest_p $wp }
}
set x_rx -7.4
set x_ptap -8.6
set x_gate_e -9.4           ;# gate stubs step up to Metal2 here, clear of the ties
set x_nmos [expr {$x_gate_e - $widest_n / 2.0 - 0.4}]
set x_jump [expr {$x_nmos - $widest_n / 2.0 - 1.3}]
set x_vg [expr {$x_jump - 1.0}]
set x_vcm [expr {$x_jump - 2.0}]
set x_pmos [expr {$x_vcm - 1.1 - $widest_p / 2.0}]
set x_gate_w [expr {$x_pmos - $widest_p / 2.0 - 0.8}]
set x_ntap [expr {$x_gate_w - 0.8}]
set x_rxb [expr {$x_ntap - 1.2}]
set sd [expr {$switch_l / 2.0 + 0.19}]
set top_y [expr {1.5 * $pitch + $pitch}]

set index 0
set terminals {}
foreach {name sizes t1 t2 gate_n gate_p} $switches {
    lassign $sizes wn wp
    set y [expr {$top_y - $index * $pitch}]
    set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w $wn l $switch_l topc 1 botc 0 viagate 0]
    set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w $wp l $switch_l topc 0 botc 1 viagate 0]
    place $nmos $x_nmos $y 90
    place $pmos $x_pmos $y 90
    set switch_y($name) $y

    # terminals, PMOS to NMOS on Metal2
    foreach net [list $t1 $t2] dy [list $sd -$sd] {
        rect m2 $x_pmos [expr {$y + $dy - 0.1}] $x_nmos [expr {$y + $dy + 0.1}]
        lappend terminals [list $net [expr {$y + $dy}]]
    }

    # gates: NMOS east, PMOS west, each on a Metal1 stub to a Metal2 one
    set gate_e [expr {$x_nmos + $wn / 2.0 + 0.1}]
    set gate_w [expr {$x_pmos - $wp / 2.0 - 0.1}]
    if {$gate_n eq "vss"} {
        rect m1 $gate_e [expr {$y - 0.1}] $x_ptap [expr {$y + 0.1}]
    } else {
        rect m1 $gate_e [expr {$y - 0.1}] $x_gate_e [expr {$y + 0.1}]
        via 1 $x_gate_e $y
        rect m2 $x_gate_e [expr {$y - 0.13}] [expr {$x_rx + 0.6}] [expr {$y + 0.13}]
    }
    if {$gate_p eq "vdd"} {
        rect m1 $x_ntap [expr {$y - 0.1}] $gate_w [expr {$y + 0.1}]
    } else {
        rect m1 $x_gate_w [expr {$y - 0.1}] $gate_w [expr {$y + 0.1}]
        via 1 $x_gate_w $y
        rect m2 [expr {$x_rxb - 0.6}] [expr {$y - 0.13}] $x_gate_w [expr {$y + 0.13}]
    }
    incr index
}
set bottom_y [expr {$top_y - ($index - 1) * $pitch}]

# nodes between neighbours
for {set i 1} {$i < [llength $terminals] - 1} {incr i 2} {
    lassign [lindex $terminals $i] net_a y_a
    lassign [lindex $terminals [expr {$i + 1}]] net_b y_b
    if {$net_a ne $net_b} { error "switch order breaks at $net_a / $net_b" }
    rect m3 [expr {$x_jump - 0.15}] $y_b [expr {$x_jump + 0.15}] $y_a
    via 2 $x_jump $y_a
    via 2 $x_jump $y_b
    set node($net_a) [expr {($y_a + $y_b) / 2.0}]
}

# vg and vcm reach their other terminals on Metal4
foreach net {vg vcm} x [list $x_vg $x_vcm] {
    set ys {}
    foreach terminal $terminals {
        lassign $terminal tnet ty
        if {$tnet eq $net} { lappend ys $ty; via 2 $x $ty; via 3 $x $ty }
    }
    set ys [lsort -real $ys]
    set rail_x($net) $x
    set rail_lo($net) [lindex $ys 0]
    set rail_hi($net) [lindex $ys end]
}
# vg also comes from C_sR
set rail_lo(vg) $csr_y
foreach net {vg vcm} {
    rect m4 [expr {$rail_x($net) - 0.15}] $rail_lo($net) [expr {$rail_x($net) + 0.15}] $rail_hi($net)
}
pin vcm m4 $x_vcm $rail_lo(vcm)

# x, a and vg from the array
rect m7 [expr {$x_jump - $hs}] [expr {$pitch - $hs}] $hs [expr {$pitch + $hs}]
stack 3 6 $x_jump $pitch
via 6 $x_jump $pitch
pin x m7 -6.0 $pitch

rect m7 [expr {$x_jump - $hs}] [expr {-$pitch - $hs}] [expr {$pitch + $hs}] [expr {-$pitch + $hs}]
stack 3 6 $x_jump [expr {-$pitch}]
via 6 $x_jump [expr {-$pitch}]
pin a m7 -6.0 [expr {-$pitch}]

# vss shield between the x and a lines, on both top metals
rect m7 [expr {$x_jump - $hs}] -$hs $ring_w $hs
rect m6 [expr {$x_jump - $hs}] -$hs $ring_w $hs
via 6 $ring_w 0

rect m7 [expr {$x_vg - $hs}] [expr {$csr_y - $hs}] $hs [expr {$csr_y + $hs}]
stack 4 6 $x_vg $csr_y
via 6 $x_vg $csr_y
pin vg m7 -6.0 $csr_y

# the bridge's bottom plate joins a on Metal4, under the ring's vss plates
set bridge_band [expr {-$bridge_side / 2.0 - 0.3}]
via 4 $bridge_band 0
set x_turn -6.6
rect m4 $x_turn -0.15 $bridge_band 0.15
rect m4 [expr {$x_turn - 0.15}] [expr {-$pitch}] [expr {$x_turn + 0.15}] 0.15
rect m4 $x_jump [expr {-$pitch - 0.15}] $x_turn [expr {-$pitch + 0.15}]

# gate ports
set span_lo [expr {$bottom_y - 2.0}]
set span_hi [expr {$top_y + 2.0}]
foreach {name sizes t1 t2 gate_n gate_p} $switches {
    set y $switch_y($name)
    if {$gate_n eq "rx"} {
        via 1 $x_rx $y
    } elseif {$gate_n ne "vss"} {
        pin $gate_n m2 [expr {$x_rx + 0.4}] $y
    }
    if {$gate_p eq "rxb"} {
        via 1 $x_rxb $y
    } elseif {$gate_p ne "vdd"} {
        pin $gate_p m2 [expr {$x_rxb - 0.4}] $y
    }
}
rect m1 [expr {$x_rx - 0.15}] $switch_y(rh) [expr {$x_rx + 0.15}] $switch_y(rx)
rect m1 [expr {$x_rxb - 0.15}] $switch_y(rh) [expr {$x_rxb + 0.15}] $switch_y(rx)
pin rx m1 $x_rx $switch_y(rx)
pin rxb m1 $x_rxb $switch_y(rx)

# BODY TIES
rect psd [expr {$x_ptap - 0.3}] $span_lo [expr {$x_ptap + 0.3}] $span_hi
rect psc [expr {$x_ptap - 0.1}] [expr {$span_lo + 0.2}] [expr {$x_ptap + 0.1}] [expr {$span_hi - 0.2}]
rect m1 [expr {$x_ptap - 0.3}] $span_lo [expr {$x_ptap + 0.3}] $span_hi
rect nwell [expr {$x_ntap - 1.0}] [expr {$span_lo - 0.6}] [expr {$x_vcm - 0.3}] [expr {$span_hi + 0.6}]
rect nsd [expr {$x_ntap - 0.3}] $span_lo [expr {$x_ntap + 0.3}] $span_hi
rect nsc [expr {$x_ntap - 0.1}] [expr {$span_lo + 0.2}] [expr {$x_ntap + 0.1}] [expr {$span_hi - 0.2}]
rect m1 [expr {$x_ntap - 0.3}] $span_lo [expr {$x_ntap + 0.3}] $span_hi
pin vdd m1 $x_ntap [expr {$span_hi - 0.5}]

# substrate ties to the ring's vss, into the west band of the south-west corner dummy
set tie_x [expr {$ring_w - $band}]
stack 1 4 $x_ptap $ring_s
rect m4 $x_ptap [expr {$ring_s - 0.15}] $tie_x [expr {$ring_s + 0.15}]
via 4 $tie_x $ring_s

# HOLD CAPACITOR
# South of the switches; its top plate joins the vcmh node on a via stack north of it.
set hold_half [expr {$hold_side / 2.0 + 0.6}]
set hold_x [expr {$x_jump - 2.0}]
set hold_y [expr {$bottom_y - 4.0 - $hold_half}]
place $cell_hold $hold_x $hold_y
set landing_y [expr {$hold_y + $hold_half + 1.5}]
rect m3 [expr {$x_jump - 0.15}] $landing_y [expr {$x_jump + 0.15}] $node(vcmh)
stack 3 5 $x_jump $landing_y
via 5 $x_jump $landing_y
rect m6 [expr {$x_jump - $hs}] [expr {$hold_y + $hold_side / 2.0 - 1.0}] [expr {$x_jump + $hs}] $landing_y
pin vcmh m3 $x_jump $node(vcmh)
# bottom plate to the substrate ties
set hold_band [expr {$hold_y + $hold_half - 0.3}]
rect m1 [expr {$x_ptap - 0.3}] $hold_band [expr {$x_ptap + 0.3}] $span_lo
stack 1 5 $x_ptap $hold_band

# OUTPUT
select top cell
port renumber
gds write cdac.gds
quit -noprompt
