set gds_path build/layout/recovery_ota.gds ;# relative to the project root
set generator_errors 0

# GENERATOR ERRORS
# The kit's generators report bad or clamped sizes with puts stderr and carry
# on, so every write to stderr is counted and fails the run at the end.
rename puts kit_puts
proc puts {args} {
    if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
        incr ::generator_errors
    }
    kit_puts {*}$args
}

# HELPERS
# Coordinates are in um and snap to the 5 nm manufacturing grid.
proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc device {name type w l cx cy} {
    set requested [dict create w $w l $l nf 1 guard 0]
    set checked [sky130::${type}_check [dict merge [sky130::${type}_defaults] $requested]]
    foreach key {w l nf} {
        if {[dict get $checked $key] != [dict get $requested $key]} {
            puts stderr "$name: $key clamped to [dict get $checked $key]"
        }
    }
    box values 0um 0um 0um 0um
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 0
    units microns
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

# square cut centred on x y
proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with a metal1 landing pad
proc via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tap ring of width 0.5 um with a contact row, local interconnect and metal1
proc ring {x1 y1 x2 y2 tap contact} {
    set t 0.5
    set c 0.085
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + $t}] \
                               $x1 [expr {$y2 - $t}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + $t}] $y2 \
                               [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $tap $a1 $b1 $a2 $b2
        rect locali $a1 $b1 $a2 $b2
        rect metal1 $a1 $b1 $a2 $b2
    }
    set h [expr {$t / 2.0}]
    set xl [expr {$x1 + $h}]
    set xr [expr {$x2 - $h}]
    set yb [expr {$y1 + $h}]
    set yt [expr {$y2 - $h}]
    foreach layer [list $contact viali] {
        rect $layer [expr {$xl + 0.3}] [expr {$yb - $c}] [expr {$xr - 0.3}] [expr {$yb + $c}]
        rect $layer [expr {$xl + 0.3}] [expr {$yt - $c}] [expr {$xr - 0.3}] [expr {$yt + $c}]
        rect $layer [expr {$xl - $c}] [expr {$yb + 0.3}] [expr {$xl + $c}] [expr {$yt - 0.3}]
        rect $layer [expr {$xr - $c}] [expr {$yb + 0.3}] [expr {$xr + $c}] [expr {$yt - 0.3}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

cellname create recovery_ota
load recovery_ota
units microns

# INPUT PAIR
# Row D A B B A D on a 3.4 um pitch. A is xm1 (gate inp, drain mirror) and B is
# xm2 (gate inn, drain out). Source and drain swap sides between the two
# halves, so the row is mirror symmetric about its centre.
set npitch 3.4
set nfet sky130_fd_pr__nfet_g5v0d10v5
for {set i 0} {$i < 6} {incr i} {
    device n$i $nfet 20 2 [expr {$i * $npitch}] 0
}
set sd 1.145 ;# source and drain strip centre from the gate centre

# dummies shorted to vss on metal1
foreach i {0 5} {
    set x [expr {$i * $npitch}]
    rect metal1 [expr {$x - 1.26}] -10.39 [expr {$x + 1.26}] 10.39
}
rect metal1 -2.2 -1 -1.26 1
rect metal1 [expr {5 * $npitch + 1.26}] -1 [expr {5 * $npitch + 2.2}] 1

# gates: inp over the top, inn under the bottom
foreach i {1 4} {
    set x [expr {$i * $npitch}]
    rect metal1 [expr {$x - 0.98}] 10.16 [expr {$x + 0.98}] 11.4
}
rect metal1 [expr {$npitch - 0.98}] 11.0 [expr {4 * $npitch + 0.98}] 11.4
foreach i {2 3} {
    set x [expr {$i * $npitch}]
    rect metal1 [expr {$x - 0.98}] -11.4 [expr {$x + 0.98}] -10.16
}
rect metal1 [expr {2 * $npitch - 0.98}] -11.4 [expr {3 * $npitch + 0.98}] -11.0

# drains and sources onto metal2 buses across the row
set y_mirror 4.0
set y_out 0.0
set y_tail -4.0
set x_out 16.495 ;# out riser, over the right dummy and under the PMOS drain strips
set x_mirror 8.5
foreach {i side net} {1 -1 mirror 1 1 tail 2 -1 tail 2 1 out 3 -1 out 3 1 tail 4 -1 tail 4 1 mirror} {
    via [expr {$i * $npitch + $side * $sd}] [set y_$net]
}
rect metal2 [expr {$npitch - $sd - 0.25}] [expr {$y_mirror - 0.25}] [expr {4 * $npitch + $sd + 0.25}] [expr {$y_mirror + 0.25}]
rect metal2 [expr {2 * $npitch + $sd - 0.25}] [expr {$y_out - 0.25}] [expr {$x_out + 0.25}] [expr {$y_out + 0.25}]
rect metal2 -4.5 [expr {$y_tail - 0.25}] [expr {4 * $npitch - $sd + 0.25}] [expr {$y_tail + 0.25}]

# p+ guard ring, vss
ring -2.7 -12.9 [expr {5 * $npitch + 2.7}] 12.9 mvpsd mvpsc

# MIRROR
# Rows D A B B A D stacked upwards on a 2.6 um pitch, sources on the left,
# drains on the right. A is the diode xm3 and B is xm4. The gates of rows 1
# to 4 are joined on metal1 between the rows.
set pfet sky130_fd_pr__pfet_g5v0d10v5
set xp [expr {$x_out - 8.145}]
set yp 17.9
set ppitch 2.6
proc row_y {j} { return [expr {$::yp + $j * $::ppitch}] }
for {set j 0} {$j < 6} {incr j} {
    device p$j $pfet 1 16 $xp [row_y $j]
}

# dummies shorted to vddh
foreach j {0 5} {
    set y [row_y $j]
    rect metal1 [expr {$xp - 8.26}] [expr {$y - 0.935}] [expr {$xp + 8.26}] [expr {$y + 0.935}]
    rect metal1 [expr {$xp - 9.3}] [expr {$y - 0.4}] [expr {$xp - 8.26}] [expr {$y + 0.4}]
}

# sources to the ring
for {set j 1} {$j <= 4} {incr j} {
    set y [row_y $j]
    rect metal1 [expr {$xp - 9.3}] [expr {$y - 0.4}] [expr {$xp - 8.03}] [expr {$y + 0.4}]
}

# common gate, diode connection and drains
for {set j 1} {$j <= 3} {incr j} {
    rect metal1 [expr {$xp - 7.98}] [expr {[row_y $j] + 0.705}] [expr {$xp + 7.98}] [expr {[row_y [expr {$j + 1}]] - 0.705}]
}
rect metal1 [expr {$xp + 7.9}] [row_y 1] [expr {$xp + 8.26}] [expr {[row_y 1] + 0.935}]
rect metal1 [expr {$xp + 7.9}] [expr {[row_y 4] - 0.935}] [expr {$xp + 8.26}] [row_y 4]
via $x_mirror [expr {([row_y 2] + [row_y 3]) / 2.0}]
via $x_out [row_y 2]
via $x_out [row_y 3]

# risers from the input pair
rect metal2 [expr {$x_mirror - 0.25}] [expr {$y_mirror - 0.25}] [expr {$x_mirror + 0.25}] [expr {([row_y 2] + [row_y 3]) / 2.0 + 0.25}]
rect metal2 [expr {$x_out - 0.25}] [expr {$y_out - 0.25}] [expr {$x_out + 0.25}] [expr {[row_y 3] + 0.25}]

# n+ guard ring in its own n-well, vddh
ring [expr {$xp - 9.8}] [expr {$yp - 2.5}] [expr {$xp + 9.8}] [expr {[row_y 5] + 2.5}] mvnsd mvnsc
rect nwell [expr {$xp - 10.2}] [expr {$yp - 2.9}] [expr {$xp + 10.2}] [expr {[row_y 5] + 2.9}]

# OUTPUT CAPACITOR
# One 20 x 20 um MIM unit over the input pair, between the inp and inn gate
# bars. Metal3 of any other net must stay 1.34 um from it (capm.11), so the
# channel reaches both bars on metal2. The bottom plate is vss and ties into
# the east side of the ring. The top plate leaves north on metal4 and drops
# onto the out riser between the two rings.
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcout w 20 l 20
units microns
select cell xcout
lassign [box values] x1 y1 x2 y2
move to [um [expr {2.5 * $npitch - ($x2 - $x1) / 2.0}]] [um [expr {-($y2 - $y1) / 2.0}]]
select clear

set x_ring_east [expr {5 * $npitch + 2.45}]
foreach y {-7.0 7.0} {
    via $x_ring_east $y
    rect metal3 [expr {$x_ring_east - 0.45}] [expr {$y - 0.3}] [expr {$x_ring_east + 0.25}] [expr {$y + 0.3}]
    cut via2 $x_ring_east $y 0.28
}

set y_plate_drop 13.5
rect metal4 [expr {$x_out - 0.4}] 9.0 [expr {$x_out + 0.4}] [expr {$y_plate_drop + 0.4}]
rect metal3 [expr {$x_out - 0.3}] [expr {$y_plate_drop - 0.4}] [expr {$x_out + 0.3}] [expr {$y_plate_drop + 0.4}]
cut via2 $x_out $y_plate_drop 0.28
cut via3 $x_out $y_plate_drop 0.32

# PORTS
pin inp metal1 [expr {2 * $npitch}] 11.0 [expr {2 * $npitch}] 11.4 1
pin inn metal1 [expr {2.5 * $npitch}] -11.4 [expr {2.5 * $npitch}] -11.0 2
pin out metal2 $x_out 10 $x_out 10 3
pin tail metal2 -4.5 [expr {$y_tail - 0.25}] -4.0 [expr {$y_tail + 0.25}] 4
pin vddh metal1 [expr {$xp - 9.8}] [row_y 3] [expr {$xp - 9.3}] [row_y 3] 5
pin vss metal1 -2.7 -6 -2.2 -6 6

# CHECK AND WRITE
select top cell
drc style drc(full)
drc check
drc catchup
set drc_errors [drc list count total]
kit_puts "recovery_ota: $drc_errors Magic DRC errors, $generator_errors generator errors"

file mkdir [file dirname $gds_path]
gds write $gds_path
if {$generator_errors > 0} {
    exit 1
}
quit -noprompt
