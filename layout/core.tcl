# Matched leaves of the bandgap core, drawn by `make layout` into build/layout/CELL.gds (um throughout)

set out build/layout
file mkdir $out
snap internal
drc off

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A cut layer with its two metals around it. Magic fills the cut area with an array of cuts.
proc via {cut x1 y1 x2 y2} {
    switch $cut {
        mcon { set below locali; set above metal1; set b 0; set a 0.06 }
        via1 { set below metal1; set above metal2; set b 0.03; set a 0.03 }
        via2 { set below metal2; set above metal3; set b 0.045; set a 0.065 }
    }
    rect $below [expr {$x1 - $b}] [expr {$y1 - $b}] [expr {$x2 + $b}] [expr {$y2 + $b}]
    rect $above [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x2 + $a}] [expr {$y2 + $a}]
    rect $cut $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Places a cell with its own origin at (x, y).
proc place {cell inst x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $inst
}

# A device cell from the kit's generator, drawn once and placed as often as needed.
proc device {name gencell params} {
    set values [dict merge [sky130::${gencell}_defaults] $params]
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    sky130::${gencell}_draw $values
    popstack
}

proc finish {cell} {
    global out
    select top cell
    gds write $out/$cell.gds
}

# bg_qarray
#
# Six columns by five rows of the kit's pnp at its own array step, with a ring of dummies. Inside
# it, Q2's eight units take the rows above and below Q1 and Q3, which sit side by side at the
# centre, so Q1, Q3 and Q2 share one centroid. The offsets in the loop are the kit cell's own:
# collector ring 0.13 to 0.625, base ring 0.945 to 1.305, emitter from 1.615 (local
# interconnect), so the script must be checked again if the kit redraws the cell.

set pnp sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set step 6.44
set plan {
    {D D  D  D  D  D}
    {D Q2 Q2 Q2 Q2 D}
    {D D  Q1 Q3 D  D}
    {D Q2 Q2 Q2 Q2 D}
    {D D  D  D  D  D}
}

cellname create bg_qarray
load bg_qarray

set row 0
foreach line [lreverse $plan] {
    set col 0
    foreach unit $line {
        set x [expr {$col * $step}]
        set y [expr {$row * $step}]
        place $pnp Q${col}_$row $x $y

        # base to collector
        rect locali [expr {$x + 0.625}] [expr {$y + 0.625}] [expr {$x + 6.075}] [expr {$y + 0.945}]
        rect locali [expr {$x + 0.625}] [expr {$y + 5.755}] [expr {$x + 6.075}] [expr {$y + 6.075}]
        rect locali [expr {$x + 0.625}] [expr {$y + 0.625}] [expr {$x + 0.945}] [expr {$y + 6.075}]
        rect locali [expr {$x + 5.755}] [expr {$y + 0.625}] [expr {$x + 6.075}] [expr {$y + 6.075}]

        # dummy emitter to base
        if {$unit eq "D"} {
            rect locali [expr {$x + 1.305}] [expr {$y + 1.305}] [expr {$x + 5.395}] [expr {$y + 1.615}]
            rect locali [expr {$x + 1.305}] [expr {$y + 5.085}] [expr {$x + 5.395}] [expr {$y + 5.395}]
        }
        set centre($col,$row) [list [expr {$x + 3.35}] [expr {$y + 3.35}]]
        set kind($col,$row) $unit
        incr col
    }
    incr row
}
set columns [llength [lindex $plan 0]]
set rows [llength $plan]
set width [expr {($columns - 1) * $step + 6.7}]
set height [expr {($rows - 1) * $step + 6.7}]

# vss on metal1 over the outer collector ring
via mcon 0.295 0.295 [expr {$width - 0.295}] 0.465
via mcon 0.295 [expr {$height - 0.465}] [expr {$width - 0.295}] [expr {$height - 0.295}]
via mcon 0.295 0.295 0.465 [expr {$height - 0.295}]
via mcon [expr {$width - 0.465}] 0.295 [expr {$width - 0.295}] [expr {$height - 0.295}]
pin vss metal1 0.235 0.235 [expr {$width - 0.235}] 0.525

# e2: one metal2 line over each Q2 row, joined at both sides of the array
set left -2.5
set right [expr {$width + 2.5}]
set q2rows {}
foreach key [array names kind] {
    if {$kind($key) ne "Q2"} continue
    lassign $centre($key) xc yc
    via via1 [expr {$xc - 0.9}] [expr {$yc - 0.3}] [expr {$xc + 0.9}] [expr {$yc + 0.3}]
    lappend q2rows $yc
}
set q2rows [lsort -real -unique $q2rows]
foreach yc $q2rows {
    rect metal2 $left [expr {$yc - 0.5}] $right [expr {$yc + 0.5}]
}
set bottom [expr {[lindex $q2rows 0] - 0.5}]
set top [expr {[lindex $q2rows end] + 0.5}]
rect metal2 $left $bottom [expr {$left + 1}] $top
rect metal2 [expr {$right - 1}] $bottom $right $top
pin e2 metal2 $left $bottom [expr {$left + 1}] $top

# e1 leaves downwards and e3 upwards on metal3
foreach key [array names kind] {
    if {$kind($key) ni {Q1 Q3}} continue
    lassign $centre($key) xc yc
    via via1 [expr {$xc - 0.5}] [expr {$yc - 0.5}] [expr {$xc + 0.5}] [expr {$yc + 0.5}]
    via via2 [expr {$xc - 0.5}] [expr {$yc - 0.5}] [expr {$xc + 0.5}] [expr {$yc + 0.5}]
    if {$kind($key) eq "Q1"} {
        rect metal3 [expr {$xc - 0.6}] -2.5 [expr {$xc + 0.6}] $yc
        pin e1 metal3 [expr {$xc - 0.6}] -2.5 [expr {$xc + 0.6}] -1.5
    } else {
        rect metal3 [expr {$xc - 0.6}] $yc [expr {$xc + 0.6}] [expr {$height + 2.5}]
        pin e3 metal3 [expr {$xc - 0.6}] [expr {$height + 1.5}] [expr {$xc + 0.6}] [expr {$height + 2.5}]
    }
}

finish bg_qarray

# bg_rarray
#
# One row of 47 equal res_high_po units in the kit's guard ring: two dummies at each end, and R1's
# four units spread through R2's 39 so that both strings share one centroid. R2 runs as a snake
# on metal1, stepping over an R1 unit on a metal1 bridge just outside the pads. R1 is joined on
# metal2 tracks outside the ring.
#
# The 2p85 generator is called straight, because its parameter check refuses w 2. It centres the
# row on the origin at a 2.48 pitch, with end pads from 13.445 to 15.55 and the ring at 58.69.

set units 47
device res_units sky130_fd_pr__res_high_po_2p85 [list w 2 l 27 nx $units guard 1]

cellname create bg_rarray
load bg_rarray
place res_units R 0 0

proc unit_x {i} { expr {-57.04 + 2.48 * $i} }
set ring_x 58.69

set r1 {7 18 28 39}
set dummies {0 1 45 46}
set r2 {}
for {set i 0} {$i < $units} {incr i} {
    if {$i ni $r1 && $i ni $dummies} { lappend r2 $i }
}

# pad to pad at one end: side 1 is the top, -1 the bottom
proc bridge {a b side} {
    set y1 [expr {$side * 14.0}]
    set y2 [expr {$side * 15.0}]
    rect metal1 [expr {[unit_x $a] - 0.5}] [expr {min($y1, $y2)}] [expr {[unit_x $b] + 0.5}] [expr {max($y1, $y2)}]
}

# over the pad of the unit between a and b
proc hop {a b side} {
    set y1 [expr {$side * 14.5}]
    set y2 [expr {$side * 16.5}]
    set y3 [expr {$side * 15.8}]
    rect metal1 [expr {[unit_x $a] - 0.5}] [expr {min($y1, $y2)}] [expr {[unit_x $a] + 0.5}] [expr {max($y1, $y2)}]
    rect metal1 [expr {[unit_x $b] - 0.5}] [expr {min($y1, $y2)}] [expr {[unit_x $b] + 0.5}] [expr {max($y1, $y2)}]
    rect metal1 [expr {[unit_x $a] - 0.5}] [expr {min($y3, $y2)}] [expr {[unit_x $b] + 0.5}] [expr {max($y3, $y2)}]
}

# via1 on a pad, and a metal2 stub from it to the track at y
proc stub {i side y} {
    set x [unit_x $i]
    set yp [expr {$side * 14.5}]
    via via1 [expr {$x - 0.4}] [expr {$yp - 0.3}] [expr {$x + 0.4}] [expr {$yp + 0.3}]
    rect metal2 [expr {$x - 0.5}] [expr {min($yp, $y)}] [expr {$x + 0.5}] [expr {max($yp, $y)}]
}

# R2 snake, from the bottom of its first unit
for {set k 0} {$k < [llength $r2] - 1} {incr k} {
    set a [lindex $r2 $k]
    set b [lindex $r2 [expr {$k + 1}]]
    set side [expr {$k % 2 == 0 ? 1 : -1}]
    if {$b == $a + 1} {
        bridge $a $b $side
    } else {
        hop $a $b $side
    }
}
set first [lindex $r2 0]
set last [lindex $r2 end]
stub $first -1 -20.5
pin r2a metal2 [expr {[unit_x $first] - 0.5}] -20.5 [expr {[unit_x $first] + 0.5}] -19.5
stub $last 1 20.5
pin r2b metal2 [expr {[unit_x $last] - 0.5}] 19.5 [expr {[unit_x $last] + 0.5}] 20.5

# R1 from the top of its first unit, alternating ends on the tracks at 18 um
lassign $r1 u1 u2 u3 u4
stub $u1 1 20.5
pin r1a metal2 [expr {[unit_x $u1] - 0.5}] 19.5 [expr {[unit_x $u1] + 0.5}] 20.5
foreach {a b side} [list $u1 $u2 -1 $u2 $u3 1 $u3 $u4 -1] {
    set y [expr {$side * 18.0}]
    stub $a $side $y
    stub $b $side $y
    rect metal2 [expr {[unit_x $a] - 0.5}] [expr {$y - 0.5}] [expr {[unit_x $b] + 0.5}] [expr {$y + 0.5}]
}
stub $u4 1 20.5
pin r1b metal2 [expr {[unit_x $u4] - 0.5}] 19.5 [expr {[unit_x $u4] + 0.5}] 20.5

# b on metal1 down both sides of the ring, and the end dummies tied to it
foreach sign {-1 1} {
    set x1 [expr {$sign * $ring_x}]
    set x2 [expr {$sign * ($ring_x - 0.17)}]
    via mcon [expr {min($x1, $x2)}] -16.0 [expr {max($x1, $x2)}] 16.0
}
foreach side {-1 1} {
    set y1 [expr {$side * 14.0}]
    set y2 [expr {$side * 15.0}]
    rect metal1 [expr {-$ring_x}] [expr {min($y1, $y2)}] [expr {[unit_x 1] + 0.5}] [expr {max($y1, $y2)}]
    rect metal1 [expr {[unit_x 45] - 0.5}] [expr {min($y1, $y2)}] $ring_x [expr {max($y1, $y2)}]
}
pin b metal1 [expr {-$ring_x - 0.06}] -16.0 [expr {-$ring_x + 0.23}] 16.0

finish bg_rarray

# amp_pair
#
# Six identical two-finger devices, each in its own guard ring, side by side with the rings shared:
# dummy, M1A, M2A, M2B, M1B, dummy. The gates of the inp side are taken from the top and those of
# the inn side from the bottom, and every metal2 line runs over all four devices alike. In the
# generator's cell the sources sit at x = +-(L + 0.29), the drain at 0, and the gate pads span
# L + 0.125 either side of the centre and end 10.39 from it, inside the ring at 10.7. The ring is
# 0.17 wide and ends L + 0.945 from the centre, so neighbours one spacing apart share one ring.

set length 2
device pair_unit sky130_fd_pr__nfet_01v8_lvt [list w 20 l $length nf 2 guard 1]
set order {D M1A M2A M2B M1B D}
set half [expr {$length + 0.945}]
set spacing [expr {2 * $half - 0.17}]
set source [expr {$length + 0.29}]
set pad [expr {$length + 0.125}]

cellname create amp_pair
load amp_pair

set left [expr {-$length - 3.0}]
set right [expr {4 * $spacing + $length + 1.5}]
set j 0
foreach name $order {
    set x [expr {$j * $spacing}]
    if {$name eq "D"} {
        place pair_unit MD$j $x 0
        # gate, drain and sources on the ring
        rect locali [expr {$x - $half}] 9.9 [expr {$x + $half}] 10.87
    } else {
        place pair_unit $name $x 0

        # gate fingers joined at both ends
        foreach side {-1 1} {
            rect metal1 [expr {$x - $pad}] [expr {$side * 10.16}] [expr {$x + $pad}] [expr {$side * 10.62}]
        }
        set gate_side [expr {[string match M1* $name] ? 1 : -1}]
        set yg [expr {$gate_side * 10.37}]
        via via1 [expr {$x - 0.4}] [expr {$yg - 0.15}] [expr {$x + 0.4}] [expr {$yg + 0.15}]

        # sources to tail at both ends of the fingers, drain to its own line
        foreach xs [list [expr {$x - $source}] [expr {$x + $source}]] {
            foreach yt {-7.25 7.25} {
                via via1 [expr {$xs - 0.13}] [expr {$yt - 0.6}] [expr {$xs + 0.13}] [expr {$yt + 0.6}]
            }
        }
        set yd [expr {[string match M1* $name] ? -1.75 : 1.75}]
        via via1 [expr {$x - 0.13}] [expr {$yd - 0.6}] [expr {$x + 0.13}] [expr {$yd + 0.6}]
    }
    incr j
}

foreach {net y1 y2} {inp 10.15 10.6  inn -10.6 -10.15  tail -8.0 -6.5  tail 6.5 8.0  d1 -2.5 -1.0  d2 1.0 2.5} {
    rect metal2 $left $y1 $right $y2
}
foreach {net y1 y2} {inp 10.15 10.6  inn -10.6 -10.15  tail -8.0 -6.5  d1 -2.5 -1.0  d2 1.0 2.5} {
    pin $net metal2 $left $y1 [expr {$left + 1}] $y2
}

# vss on metal1 below the shared rings
set ring_start [expr {-$half}]
set ring_end [expr {5 * $spacing + $half}]
rect locali $ring_start -11.6 $ring_end -10.7
via mcon [expr {$ring_start + 0.145}] -11.4 [expr {$ring_end - 0.15}] -11.1
pin vss metal1 [expr {$ring_start + 0.085}] -11.46 [expr {$ring_end - 0.09}] -11.04

finish amp_pair

quit -noprompt
