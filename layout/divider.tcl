set gds_out build/layout/divider.gds

# GENERATOR ERRORS ARE FATAL
# The kit's check procedures clamp a size and only print a line on stderr, so
# every stderr line written while a generator runs stops the script.
set generator_messages {}
set in_generator 0
rename puts kit_puts
proc puts {args} {
    global in_generator generator_messages
    if {$in_generator && [llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
        lappend generator_messages [lindex $args end]
    }
    kit_puts {*}$args
}

proc fail {message} {
    kit_puts stderr "divider.tcl: $message"
    exit 1
}

drc off
load divider -silent
snap internal
box 0 0 0 0

# um to Magic's internal 5 nm grid
proc internal {value} { return [expr {int(round($value * 200.0))}] }

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc centred_box {x y size} {
    set half [expr {$size / 2.0}]
    box [internal [expr {$x - $half}]] [internal [expr {$y - $half}]] \
        [internal [expr {$x + $half}]] [internal [expr {$y + $half}]]
}

proc via1 {x y} { centred_box $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { centred_box $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { centred_box $x $y 0.32; sky130::via3_draw }

# metal1 up to metal3, with a metal2 landing
proc stack13 {x y} { via1 $x $y; via2 $x $y; hwire m2 [expr {$x - 0.2}] [expr {$x + 0.2}] $y 0.4 }
# metal2 up to metal3, with a metal3 landing
proc up23 {x y} { via2 $x $y; hwire m3 [expr {$x - 0.2}] [expr {$x + 0.2}] $y 0.4 }

# metal2 wire between two vias on one track
proc m2run {x1 x2 y} { hwire m2 [expr {min($x1, $x2) - 0.19}] [expr {max($x1, $x2) + 0.19}] $y 0.4 }
# metal3 lane between two heights
proc m3run {x y1 y2} { vwire m3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.4 }
# lanes and wires that end on the block edge
proc to_top {x y} { global height; vwire m3 $x [expr {$y - 0.2}] $height 0.4 }
proc to_west {x y} { hwire m2 0.0 [expr {$x + 0.19}] $y 0.4 }

proc label_port {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    port make $index
}

# DEVICE PLACEMENT
set device_defs [dict create]
set devices [dict create]

proc generate {generator params} {
    global device_defs in_generator generator_messages
    set key "$generator $params"
    if {[dict exists $device_defs $key]} { return [dict get $device_defs $key] }
    box 0 0 0 0
    set in_generator 1
    if {[catch {magic::gencell sky130::$generator probe {*}$params} message]} {
        lappend generator_messages $message
    }
    set in_generator 0
    if {[llength $generator_messages] > 0} {
        fail "$generator $params: [join $generator_messages {; }]"
    }
    set def [instance list celldef probe]
    if {$def eq ""} { fail "$generator $params placed nothing" }
    select cell probe
    delete
    select clear
    dict set device_defs $key $def
    return $def
}

proc place {name generator params x y} {
    set def [generate $generator $params]
    box 0 0 0 0
    getcell $def 0 child 0 0 parent [internal $x] [internal $y]
    identify $name
    select clear
}

# A MOS device with its gate contacts on top, placed by the top edge of its
# diffusion so that units of different widths line up under one gate bar.
# type: n and p for 1.8 V, nh and ph for g5v0d10v5. The generator centres the
# diffusion 0.155 um (nfet) or 0.18 um (pfet) below its origin, and its gate
# contacts sit 0.16 to 0.39 um (nfet) or 0.205 to 0.435 um (pfet) above the
# diffusion.
proc mos {name type w l nf x top} {
    global devices
    switch $type {
        n  { set generator sky130_fd_pr__nfet_01v8;      set offset 0.155; set pad 0.275 }
        p  { set generator sky130_fd_pr__pfet_01v8;      set offset 0.18;  set pad 0.32 }
        nh { set generator sky130_fd_pr__nfet_g5v0d10v5; set offset 0.155; set pad 0.275 }
        ph { set generator sky130_fd_pr__pfet_g5v0d10v5; set offset 0.18;  set pad 0.32 }
    }
    set y [expr {$top - $w / 2.0 + $offset}]
    place $name $generator [list w $w l $l nf $nf guard 0 topc 1 botc 0] $x $y
    dict set devices $name [dict create x $x top $top bottom [expr {$top - $w}] \
        w $w l $l nf $nf pitch [expr {$l + 0.29}] pad_y [expr {$top + $pad}] \
        pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]]
}

proc dev {name key} { global devices; return [dict get $devices $name $key] }

# strip k (0 to nf) and gate k (0 to nf-1)
proc sx {name k} {
    return [expr {[dev $name x] + ($k - [dev $name nf] / 2.0) * [dev $name pitch]}]
}
proc gx {name k} { return [expr {[sx $name $k] + [dev $name pitch] / 2.0}] }
proc top {name} { return [dev $name top] }
proc bottom {name} { return [dev $name bottom] }
proc mid {name} { return [expr {([dev $name top] + [dev $name bottom]) / 2.0}] }
proc pady {name} { return [dev $name pad_y] }

# metal1 bar over the gate contacts of gates k1 to k2
proc gate_bar {name {k1 0} {k2 -1}} {
    if {$k2 < 0} { set k2 [expr {[dev $name nf] - 1}] }
    set half [dev $name pad_half]
    hwire m1 [expr {[gx $name $k1] - $half}] [expr {[gx $name $k2] + $half}] [pady $name] 0.23
}

# metal1 stub up from the contact of gate k, ending in a via1 at height dy above it
proc gate_up {name k dy} {
    set x [gx $name $k]
    set y [expr {[pady $name] + $dy}]
    vwire m1 $x [pady $name] [expr {$y + 0.13}] 0.26
    via1 $x $y
    return $y
}

# metal1 strip k extended to height y
proc strip_to {name k y} {
    set x [sx $name $k]
    if {$y < [bottom $name]} {
        vwire m1 $x $y [expr {[bottom $name] + 0.1}] 0.23
    } else {
        vwire m1 $x [expr {[top $name] - 0.1}] $y 0.23
    }
}

# Tap strip along x1..x2 centred on y: diffusion, li, contacts and metal1.
# kind: p, n, mvp or mvn
proc tap_strip {kind x1 x2 y {height 0.5}} {
    switch $kind {
        p   { set tap psd;   set contact psc }
        n   { set tap nsd;   set contact nsc }
        mvp { set tap mvpsd; set contact mvpsc }
        mvn { set tap mvnsd; set contact mvnsc }
    }
    set half [expr {$height / 2.0}]
    rect $tap $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect li $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

proc tap_column {kind x y1 y2 {width 0.5}} {
    switch $kind {
        p   { set tap psd;   set contact psc }
        n   { set tap nsd;   set contact nsc }
        mvp { set tap mvpsd; set contact mvpsc }
        mvn { set tap mvnsd; set contact mvnsc }
    }
    set half [expr {$width / 2.0}]
    rect $tap [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect li [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

# Tap ring on the centre line x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    tap_strip $kind [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y1
    tap_strip $kind [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y2
    tap_column $kind $x1 [expr {$y1 + 0.25}] [expr {$y2 - 0.25}]
    tap_column $kind $x2 [expr {$y1 + 0.25}] [expr {$y2 - 0.25}]
}

set status [catch {
set top_pins {}
set copy_drops {}
set node_from [dict create]

# FLOORPLAN
# The left column holds the g5v0d10v5 devices and the VDDH replica in their own
# guard rings, with the 1.8 V bias diodes below them. The 1.8 V part has the
# IREF mirror rows at the bottom, the R-2R array above them with the terminal
# capacitors over it, the leg switches and trim DAC above the array, and the
# switch drivers along the top edge, where the inputs arrive.
set width 131.5
set height 98.0
set y_vddh 0.6             ;# VDDH strap centre
set y_vss 2.2              ;# VSS strap centre
set slot_pitch 2.0
set array_x 30.0           ;# slot 0 of the widest array row
set row_top {34.0 44.0 54.0 64.0}
set lane_x0 [expr {$array_x + 54.6}]
set lane_pitch 0.8
set gap_y0 66.1            ;# first leg track above the array
set gap_pitch 0.62
set enable_x0 112.5         ;# enable stage, east of the R-2R lanes
set x_dac_pin 128.3
set x_recovery 129.1
set x_vdd 129.9
set x_iref 130.7
set y_sink_top 60.0          ;# trim sink and its enable, east of the lanes
set y_trim_enable [expr {$y_sink_top + 0.275 + 0.8}]

proc lane {i} { global lane_x0 lane_pitch; return [expr {$lane_x0 + $i * $lane_pitch}] }
proc gap_track {i} { global gap_y0 gap_pitch; return [expr {$gap_y0 + $i * $gap_pitch}] }
proc track {row i} { global row_top; return [expr {[lindex $row_top $row] - 0.45 - 0.62 * $i}] }

# R-2R ARRAY
# Four rows of 8/1 units at one pitch, dummies at both ends of each row. Each
# row holds two legs and two series chains (the bottom row bit 1, bit 0, the end
# leg and series 1). The upper leg's units (b) alternate with the lower leg's
# (a) and the two series chains (S upper, s lower), so the MSB leg and the rest
# of the ladder below it share their centroid to within 0.1 slot (0.2 um).
# Units of one chain are joined on their own metal2 track inside the row.
set pattern_upper {a b S a b s a b s S b a S s b a s b a S b a}
set pattern_lower {b a e S b a e b a S e b a e b S a e b a e S b a e}
# row: letter -> chain name, unit width
set row_chains {
    3 {b {leg7 8} a {leg6 8} S {series7 8.27} s {series6 8.245}}
    2 {b {leg5 8} a {leg4 8} S {series5 8.19} s {series4 8.13}}
    1 {b {leg3 8} a {leg2 8} S {series3 8.075} s {series2 8.045}}
    0 {b {leg1 8} a {leg0 8} e {end_leg 8} S {series1 8.08}}
}
set chain_track {b 0 a 1 S 2 s 3 e 3}
# lanes east of the array
set lanes {ladder7 0 leg7 1 leg6 2 leg5 3 leg4 4 leg3 5 leg2 6 leg1 7 leg0 8 end_leg 9
    ladder5 10 ladder3 11 ladder1 12 ladder_gate 13}

foreach {row chains} $row_chains {
    set top [lindex $row_top $row]
    if {$row == 0} {
        set pattern $pattern_lower
        set x_first $array_x
    } else {
        set pattern $pattern_upper
        set x_first [expr {$array_x + 1.5 * $slot_pitch}]
    }
    set slots [expr {[llength $pattern] + 2}]
    # place the units, chain by chain in order along the row
    set units [dict create]
    set index 1
    foreach letter $pattern {
        lassign [dict get $chains $letter] chain w
        set x [expr {$x_first + $index * $slot_pitch}]
        set n [expr {[dict exists $units $letter] ? [llength [dict get $units $letter]] : 0}]
        set name x${chain}_$n
        mos $name n $w 1 1 $x $top
        dict lappend units $letter $name
        incr index
    }
    # dummies: gate and both strips on VSS through the tap strip below
    foreach index [list 0 [expr {$slots - 1}]] {
        set x [expr {$x_first + $index * $slot_pitch}]
        set name xdummy${row}_$index
        mos $name n 8 1 1 $x $top
        rect m1 [expr {$x - 0.76}] [expr {$top - 0.3}] [expr {$x + 0.76}] [expr {[pady $name] + 0.115}]
        strip_to $name 0 [expr {$top - 9.0}]
        strip_to $name 1 [expr {$top - 9.0}]
    }
    # chain jumpers
    dict for {letter names} $units {
        set y [track $row [dict get $chain_track $letter]]
        for {set j 0} {$j < [llength $names] - 1} {incr j} {
            set left [lindex $names $j]
            set right [lindex $names [expr {$j + 1}]]
            via1 [sx $left 1] $y
            via1 [sx $right 0] $y
            m2run [sx $left 1] [sx $right 0] $y
        }
    }
    # gate bar over every active unit, out to the ladder_gate lane on metal2
    set first [lindex $pattern 0]
    set last [lindex $pattern end]
    set first_unit [lindex [dict get $units $first] 0]
    set last_unit [lindex [dict get $units $last] end]
    hwire m1 [expr {[gx $first_unit 0] - 0.48}] [expr {[gx $last_unit 0] + 0.48}] [expr {$top + 0.275}] 0.23
    via1 [gx $last_unit 0] [expr {$top + 0.275}]
    m2run [gx $last_unit 0] [lane 13] [expr {$top + 0.275}]
    up23 [lane 13] [expr {$top + 0.275}]
    # chain ends
    set start [dict create]
    set end [dict create]
    dict for {letter names} $units {
        dict set start $letter [lindex $names 0]
        dict set end $letter [lindex $names end]
    }
    # entering node: upper leg and upper series starts
    set y [track $row 4]
    foreach letter {b S} { via1 [sx [dict get $start $letter] 0] $y }
    set x_in [expr {min([sx [dict get $start b] 0], [sx [dict get $start S] 0])}]
    # local node: upper series end, lower leg start, lower series (or end leg) start
    set y [track $row 5]
    set lower [expr {$row == 0 ? "e" : "s"}]
    set xs {}
    foreach {letter k} [list S 1 a 0 $lower 0] {
        set unit [expr {$k == 1 ? [dict get $end $letter] : [dict get $start $letter]}]
        via1 [sx $unit $k] $y
        lappend xs [sx $unit $k]
    }
    m2run [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    # exits east: leg tops, and the lower series end (row 0: the end leg top)
    set bit_upper [string range [lindex [dict get $chains b] 0] 3 end]
    set bit_lower [string range [lindex [dict get $chains a] 0] 3 end]
    set exits [list b 6 leg$bit_upper a 7 leg$bit_lower]
    if {$row == 0} {
        lappend exits e 8 end_leg
    } else {
        lappend exits s 8 ladder[expr {$bit_lower - 1}]
    }
    foreach {letter i net} $exits {
        set y [track $row $i]
        set x [sx [dict get $end $letter] 1]
        via1 $x $y
        m2run $x [lane [dict get $lanes $net]] $y
        up23 [lane [dict get $lanes $net]] $y
    }
    # entering node from its lane (row 3: ladder7 leaves on its lane)
    set net [expr {$row == 3 ? "ladder7" : "ladder[expr {$bit_upper}]"}]
    set y [track $row 4]
    m2run $x_in [lane [dict get $lanes $net]] $y
    up23 [lane [dict get $lanes $net]] $y
    # tap strip below the row
    tap_strip p 28.1 [expr {$x_first + ($slots - 1) * $slot_pitch + 1.2}] [expr {$top - 9.0}]
}
# the top tap strip over row 3
tap_strip p 28.1 [expr {$array_x + 50.2}] [expr {[lindex $row_top 3] + 1.0}]

# lanes between rows
foreach {net from to} [list ladder5 [track 3 8] [track 2 4] ladder3 [track 2 8] [track 1 4] \
        ladder1 [track 1 8] [track 0 4]] {
    m3run [lane [dict get $lanes $net]] $from $to
}

# LEG TRACKS ABOVE THE ARRAY
# Each leg top rises on its lane east of the array, runs west on its own track
# and rises again under its switch column.
set code_x0 29.0
set code_width 6.0
proc code_x0 {bit} { global code_x0 code_width; return [expr {$code_x0 + (7 - $bit) * $code_width}] }
set switch_top 81.0
set y_leg_via 73.5
set y_out_bus 74.3
set y_dump_bus 74.9
set end_switch_x 79.0

set leg_rises {}
foreach bit {7 6 5 4 3 2 1 0} {
    lappend leg_rises leg$bit [expr {[code_x0 $bit] + 3.0}]
}
lappend leg_rises end_leg 77.8
set leg_exit {leg7 {3 6} leg6 {3 7} leg5 {2 6} leg4 {2 7} leg3 {1 6} leg2 {1 7}
    leg1 {0 6} leg0 {0 7} end_leg {0 8}}
set index 0
foreach {net x} $leg_rises {
    lassign [dict get $leg_exit $net] row i
    set x_lane [lane [dict get $lanes $net]]
    set y [gap_track $index]
    m3run $x_lane [track $row $i] $y
    up23 $x_lane $y
    m2run $x_lane $x $y
    up23 $x $y
    m3run $x $y $y_leg_via
    via2 $x $y_leg_via
    incr index
}

# ladder_gate up from the array to the end switch gate and the PMOS well rail
set y_gate_track [gap_track 9]
m3run [lane 13] [track 0 0] $y_gate_track
up23 [lane 13] $y_gate_track
m2run [lane 13] $end_switch_x $y_gate_track
up23 $end_switch_x $y_gate_track
m3run $end_switch_x $y_gate_track 88.0
stack13 $end_switch_x 88.0

# ladder7 down to the copy switch
set y_ladder7 33.0
m3run [lane 0] [track 3 4] $y_ladder7
up23 [lane 0] $y_ladder7

# LEG SWITCHES
# out_terminal, leg top and dump_terminal on one diffusion, select and
# deselect gates from the driver column above.
foreach bit {7 6 5 4 3 2 1 0} {
    set x [expr {[code_x0 $bit] + 3.0}]
    set name xswitch$bit
    mos $name n 8 1 2 $x $switch_top
    via1 [sx $name 1] $y_leg_via
    hwire m2 [expr {$x - 0.2}] [expr {$x + 0.2}] $y_leg_via 0.4
    via1 [sx $name 0] $y_out_bus
    via1 [sx $name 2] $y_dump_bus
    stack13 [gx $name 0] [pady $name]
    stack13 [gx $name 1] [pady $name]
}
mos xend_switch n 8 1 1 $end_switch_x $switch_top
via1 [sx xend_switch 0] $y_leg_via
m2run 77.8 [sx xend_switch 0] $y_leg_via
via1 [sx xend_switch 1] $y_dump_bus
stack13 $end_switch_x [pady xend_switch]
tap_strip p 28.5 80.6 72.4

# SWITCH DRIVERS
# One column a bit. Sources and drains are taken down, gates up, and every
# signal runs on a metal3 lane: code from the top edge, its complement, and
# select and deselect down onto the switch gates.
set y_n_top 85.0
set y_g_top 89.6
set y_v_top 93.7
set y_vss_rail 82.4
set y_gate_rail 88.0
set y_vdd_rail 91.9
# dac_enable switches against recovery_enable and enable_b, and beside either of them
# its edge kicked the other about 0.1 V past VDD through some 12 fF of bus. A VDD
# shield therefore runs between it and the other two, which switch the same way.
set y_bus_dac 95.6
set y_bus_shield 96.2
set y_bus_recovery 96.8
set y_bus_enable_b 97.4

foreach bit {7 6 5 4 3 2 1 0} {
    set x0 [code_x0 $bit]
    set x_code [expr {$x0 + 0.5}]
    set x_code_b [expr {$x0 + 1.3}]
    set x_select [gx xswitch$bit 0]
    set x_deselect [gx xswitch$bit 1]
    mos xinvert_n$bit n 0.5 0.15 1 [expr {$x0 + 0.7}] $y_n_top
    mos xselect_n$bit n 0.5 0.15 1 [expr {$x0 + 2.1}] $y_n_top
    mos xdeselect_n$bit n 0.5 0.15 1 [expr {$x0 + 3.5}] $y_n_top
    mos xcode_load$bit n 2 1 1 [expr {$x0 + 5.0}] $y_n_top
    mos xselect_p$bit p 1 0.15 1 [expr {$x0 + 2.1}] $y_g_top
    mos xdeselect_p$bit p 1 0.15 1 [expr {$x0 + 3.5}] $y_g_top
    mos xinvert_p$bit p 1 0.15 1 [expr {$x0 + 0.7}] $y_v_top
    # sources to the rails
    foreach name [list xinvert_n$bit xselect_n$bit xdeselect_n$bit] { strip_to $name 0 $y_vss_rail }
    strip_to xcode_load$bit 0 $y_vss_rail
    strip_to xcode_load$bit 1 $y_vss_rail
    foreach name [list xselect_p$bit xdeselect_p$bit] { strip_to $name 0 $y_gate_rail }
    strip_to xinvert_p$bit 0 $y_vdd_rail
    # drains to their lanes
    foreach {name x_lane} [list xinvert_n$bit $x_code_b xselect_n$bit $x_select \
            xdeselect_n$bit $x_deselect xselect_p$bit $x_select xdeselect_p$bit $x_deselect \
            xinvert_p$bit $x_code_b] {
        set y [mid $name]
        via1 [sx $name 1] $y
        m2run [sx $name 1] $x_lane $y
        up23 $x_lane $y
    }
    # gates to their lanes
    foreach {name dy x_lane} [list xinvert_n$bit 0.5 $x_code xselect_n$bit 0.5 $x_code_b \
            xdeselect_n$bit 1.1 $x_code xcode_load$bit 1.7 $x_code_b \
            xselect_p$bit 0.5 $x_code_b xdeselect_p$bit 1.1 $x_code xinvert_p$bit 0.5 $x_code] {
        set y [gate_up $name 0 $dy]
        m2run [gx $name 0] $x_lane $y
        up23 $x_lane $y
    }
    to_top $x_code [expr {[pady xinvert_n$bit] + 0.5}]
    m3run $x_code_b [mid xinvert_n$bit] [mid xinvert_p$bit]
    m3run $x_select [pady xswitch$bit] [mid xselect_p$bit]
    m3run $x_deselect [pady xswitch$bit] [mid xdeselect_p$bit]
    lappend top_pins code$bit $x_code
}

# TRIM DAC
# One column a bit, trim4 on the west. Each column holds the bit's two 1/1 leg
# units and its series unit on one diffusion (node K-1, node K, leg, top), the
# set and dump switches, and the dump switch driver. The last column holds the
# always-dumped end leg instead of a series unit.
set trim_x0 {81.0 89.0 97.0 105.0 117.0}
set y_trim_top 80.8
set y_dump_top 78.6
set y_node_track 76.1
set y_node4 75.5
set y_copy_bus 74.3
set trim_end_switch_x 115.0
foreach bit {4 3 2 1 0} x0 $trim_x0 {
    set chain xtrim_chain$bit
    if {$bit > 0} {
        # top, leg, node K, node K-1
        mos $chain n 1 1 3 [expr {$x0 + 2.6}] $y_trim_top
        set top_strip 0
        set x_set [expr {$x0 + 5.6}]
        set x_dump [expr {$x0 + 6.3}]
        set x_dump_lane [expr {$x0 + 6.6}]
        set x_in_lane [expr {$x0 + 7.4}]
    } else {
        # trim_end, end_mid, node 0, leg, top
        mos $chain n 1 1 4 [expr {$x0 + 3.245}] $y_trim_top
        set top_strip 4
        set x_set [expr {$x0 + 7.2}]
        set x_dump [expr {$x0 + 7.9}]
        set x_dump_lane [expr {$x0 + 8.2}]
        set x_in_lane [expr {$x0 + 9.2}]
    }
    gate_bar $chain
    via1 [gx $chain 1] [pady $chain]
    mos xtrim_set$bit n 0.42 0.15 1 $x_set $y_trim_top
    mos xtrim_dump$bit n 0.6 2 1 $x_dump $y_dump_top
    # top node: chain, set and dump switches
    set y_top_node [mid $chain]
    via1 [sx $chain $top_strip] $y_top_node
    m2run [sx $chain $top_strip] [sx xtrim_dump$bit 0] $y_top_node
    via1 [sx xtrim_set$bit 0] [mid xtrim_set$bit]
    via1 [sx xtrim_dump$bit 0] [mid xtrim_dump$bit]
    rect m2 [expr {[sx xtrim_dump$bit 0] - 0.13}] [expr {[mid xtrim_dump$bit] - 0.13}] \
        [expr {[sx xtrim_set$bit 0] + 0.13}] [expr {[mid xtrim_set$bit] + 0.13}]
    # set switch drain down past the dump switch gate, then to the copy_drain bus
    set x_copy [sx xtrim_set$bit 1]
    set y_copy_via [expr {$y_dump_top + 0.85}]
    strip_to xtrim_set$bit 1 [expr {$y_copy_via - 0.1}]
    via1 $x_copy $y_copy_via
    via2 $x_copy $y_copy_via
    m3run $x_copy $y_copy_via $y_copy_bus
    up23 $x_copy $y_copy_bus
    lappend copy_drops $x_copy
    # dump switch: dump_terminal down to its bus, gate on the dump lane
    strip_to xtrim_dump$bit 1 [expr {$y_dump_bus - 0.1}]
    via1 [sx xtrim_dump$bit 1] $y_dump_bus
    stack13 $x_dump_lane [pady xtrim_dump$bit]
    # set switch gate on the input lane
    set y [gate_up xtrim_set$bit 0 0.7]
    m2run [gx xtrim_set$bit 0] $x_in_lane $y
    up23 $x_in_lane $y
    # node strips down to the node tracks
    if {$bit > 0} {
        foreach k {2 3} { strip_to $chain $k [expr {$y_node_track - 0.2}] }
        via1 [sx $chain 3] $y_node_track
        dict set node_from $bit [sx $chain 3]
    }
    if {$bit == 4} {
        strip_to $chain 2 [expr {$y_node4 - 0.2}]
        via1 [sx $chain 2] $y_node4
        set x_node4 [sx $chain 2]
    } elseif {$bit < 4} {
        via1 [sx $chain 2] $y_node_track
        m2run [dict get $node_from [expr {$bit + 1}]] [sx $chain 2] $y_node_track
        if {$bit == 0} { strip_to $chain 2 [expr {$y_node_track - 0.2}] }
    }
    # driver pair
    mos xtrim_dump_n$bit n 0.42 0.15 1 [expr {$x0 + 3.0}] $y_n_top
    mos xtrim_dump_p$bit p 0.42 0.15 1 [expr {$x0 + 3.0}] $y_g_top
    strip_to xtrim_dump_n$bit 0 $y_vss_rail
    strip_to xtrim_dump_p$bit 0 $y_gate_rail
    foreach name [list xtrim_dump_n$bit xtrim_dump_p$bit] {
        via1 [sx $name 1] [mid $name]
        m2run [sx $name 1] $x_dump_lane [mid $name]
        up23 $x_dump_lane [mid $name]
        set y [gate_up $name 0 0.5]
        m2run [gx $name 0] $x_in_lane $y
        up23 $x_in_lane $y
    }
    m3run $x_dump_lane [pady xtrim_dump$bit] [mid xtrim_dump_p$bit]
    to_top $x_in_lane [expr {[pady xtrim_set$bit] + 0.7}]
    lappend top_pins trim$bit $x_in_lane
}
# iref over the trim units
m2run [gx xtrim_chain4 1] $x_iref [expr {[pady xtrim_chain4] + 0.125}]

# end leg switch of the trim DAC, west of the last column
mos xtrim_end_switch n 0.6 2 1 $trim_end_switch_x $y_dump_top
strip_to xtrim_end_switch 0 [expr {$y_dump_bus - 0.1}]
via1 [sx xtrim_end_switch 0] $y_dump_bus
via1 [sx xtrim_end_switch 1] [mid xtrim_end_switch]
via1 [sx xtrim_chain0 0] [mid xtrim_chain0]
m2run [sx xtrim_end_switch 1] [sx xtrim_chain0 0] [mid xtrim_end_switch]
vwire m2 [sx xtrim_chain0 0] [mid xtrim_end_switch] [mid xtrim_chain0] 0.3
stack13 $trim_end_switch_x [pady xtrim_end_switch]
m3run $trim_end_switch_x [pady xtrim_end_switch] $y_gate_rail
stack13 $trim_end_switch_x $y_gate_rail

# node4 east to the trim sink
set x_node4_drop 99.0
m2run $x_node4 $x_node4_drop $y_node4
up23 $x_node4_drop $y_node4

# buses: out_terminal over the leg switches, dump_terminal over every dump
# device, copy_drain over the set switches
m2run 27.4 [sx xswitch0 0] $y_out_bus
m2run 28.2 [sx xtrim_dump0 1] $y_dump_bus
m2run [lindex $copy_drops 0] [lindex $copy_drops end] $y_copy_bus

# ENABLE
# dac_enable through an inverter and a current-limited inverter to the copy
# switch gate; enable_b also parks the cascode gate replica. The stage sits
# east of the R-2R lanes with its own rails, and its inputs come down from the
# east end of the top edge.
set en_vss_rail 61.4
set en_n_top 64.0
set en_vdd_rail 67.1
set en_v_top 68.9
set y_dac_join 71.5
set x_dac [expr {$enable_x0 + 0.3}]
set x_enable_b [expr {$enable_x0 + 1.3}]
set x_copy_enable [expr {$enable_x0 + 14.0}]
mos xenable_invert_n n 0.5 0.15 1 [expr {$enable_x0 + 0.7}] $en_n_top
mos xenable_load n 2 1 1 [expr {$enable_x0 + 2.6}] $en_n_top
mos xenable_limit_n n 0.42 8 1 [expr {$enable_x0 + 8.0}] $en_n_top
mos xenable_slow_n n 0.42 0.15 1 [expr {$enable_x0 + 13.0}] $en_n_top
mos xenable_invert_p p 1 0.15 1 [expr {$enable_x0 + 0.7}] $en_v_top
mos xenable_limit_p p 0.42 8 1 [expr {$enable_x0 + 6.0}] $en_v_top
mos xenable_slow_p p 0.42 0.15 1 [expr {$enable_x0 + 13.0}] $en_v_top
# rails
strip_to xenable_invert_n 0 $en_vss_rail
strip_to xenable_load 0 $en_vss_rail
strip_to xenable_load 1 $en_vss_rail
strip_to xenable_limit_n 0 $en_vss_rail
strip_to xenable_invert_p 0 $en_vdd_rail
strip_to xenable_limit_p 0 $en_vdd_rail
tap_strip p [expr {$enable_x0 - 0.5}] [expr {$enable_x0 + 14.6}] $en_vss_rail
tap_strip n [expr {$enable_x0 - 0.5}] [expr {$enable_x0 + 14.6}] $en_vdd_rail
rect nwell [expr {$enable_x0 - 1.0}] 66.6 [expr {$enable_x0 + 15.1}] 69.5
# limiter to slow stage
hwire m1 [sx xenable_limit_n 1] [sx xenable_slow_n 0] [mid xenable_slow_n] 0.23
hwire m1 [sx xenable_limit_p 1] [sx xenable_slow_p 0] [mid xenable_slow_p] 0.23
# enable_b and copy_enable
foreach {name x_lane} [list xenable_invert_n $x_enable_b xenable_invert_p $x_enable_b \
        xenable_slow_n $x_copy_enable xenable_slow_p $x_copy_enable] {
    via1 [sx $name 1] [mid $name]
    m2run [sx $name 1] $x_lane [mid $name]
    up23 $x_lane [mid $name]
}
foreach name {xenable_invert_n xenable_invert_p} {
    set y [gate_up $name 0 0.5]
    m2run [gx $name 0] $x_dac $y
    up23 $x_dac $y
}
set y [gate_up xenable_load 0 0.5]
m2run [gx xenable_load 0] $x_enable_b $y
up23 $x_enable_b $y
# slow stage gates joined on their own lane, fed from enable_b at the stub height
set x_slow [gx xenable_slow_n 0]
set y_slow_n [gate_up xenable_slow_n 0 0.5]
set y_slow_p [gate_up xenable_slow_p 0 0.5]
up23 $x_slow $y_slow_n
up23 $x_slow $y_slow_p
m3run $x_slow $y_slow_n $y_slow_p
set y [expr {[pady xenable_slow_n] + 1.7}]
m2run $x_enable_b $x_slow $y
up23 $x_enable_b $y
up23 $x_slow $y
# limiter gates: the NMOS on vdd, the PMOS on vss
set x [expr {$enable_x0 + 4.5}]
stack13 $x [pady xenable_limit_n]
m3run $x [pady xenable_limit_n] $en_vdd_rail
stack13 $x $en_vdd_rail
set x [expr {$enable_x0 + 5.5}]
stack13 $x [pady xenable_limit_p]
m3run $x $en_vss_rail [pady xenable_limit_p]
stack13 $x $en_vss_rail
# lanes: dac_enable joins its pin lane above the stage, enable_b rises to
# its bus, copy_enable drops to the copy switch
m3run $x_dac $y_trim_enable $y_dac_join
up23 $x_dac $y_dac_join
m2run $x_dac $x_dac_pin $y_dac_join
up23 $x_dac_pin $y_dac_join
to_top $x_dac_pin $y_dac_join
up23 $x_dac_pin $y_bus_dac
m3run $x_enable_b [mid xenable_invert_n] $y_bus_enable_b
up23 $x_enable_b $y_bus_enable_b
m3run $x_copy_enable 35.275 [mid xenable_slow_p]
to_top $x_recovery $y_bus_recovery
up23 $x_recovery $y_bus_recovery
to_top $x_vdd $en_vdd_rail
stack13 $x_vdd $y_vdd_rail
via1 [expr {$enable_x0 + 14.3}] $en_vdd_rail
m2run [expr {$enable_x0 + 14.3}] $x_vdd $en_vdd_rail
up23 $x_vdd $en_vdd_rail
lappend top_pins dac_enable $x_dac_pin recovery_enable $x_recovery vdd $x_vdd iref $x_iref
# LEFT COLUMN LANES
# Metal3 lanes along the west edge carry the nets between the g5v0d10v5 ring,
# the 1.8 V helper ring, the mirror rows and the top bands.
proc west {i} { return [expr {1.6 + 0.8 * $i}] }
set west_lanes {vddh 0 dac_enable 1 vdd 2 enable_b 3 ladder_gate 4 recovery_enable 5
    out_terminal 6 dump_terminal 7 replica_terminal 8 replica_gate 9 bias_sink 10
    ibp_source 11 ibn_source 12 tail_source 13}
proc wl {net} { global west_lanes; return [west [dict get $west_lanes $net]] }

# long buses west along the top
foreach net {dac_enable enable_b recovery_enable vdd} \
        y [list $y_bus_dac $y_bus_enable_b $y_bus_recovery $y_bus_shield] \
        x_end [list $x_dac_pin $x_enable_b $x_recovery $x_vdd] {
    m2run [wl $net] $x_end $y
}
up23 [wl vdd] $y_bus_shield
up23 $x_vdd $y_bus_shield

# RAILS AND WELLS OF THE DRIVER BANDS
tap_strip p 28.5 127.8 $y_vss_rail
tap_strip n 28.5 127.0 $y_gate_rail
tap_strip n 28.5 [expr {$x_vdd + 0.5}] $y_vdd_rail
rect nwell 28.0 87.5 127.5 90.1
rect nwell 28.0 91.4 [expr {$x_vdd + 1.0}] 94.3

# TRIM SINK, ITS ENABLE AND THE COPY SWITCH
mos xtrim_sink n 1.2 4.5 1 104.0 $y_sink_top
mos xtrim_enable n 0.42 0.15 1 109.0 $y_sink_top
via1 [sx xtrim_sink 0] [mid xtrim_sink]
m2run [sx xtrim_sink 0] $x_node4_drop [mid xtrim_sink]
up23 $x_node4_drop [mid xtrim_sink]
m3run $x_node4_drop [mid xtrim_sink] $y_node4
hwire m1 [sx xtrim_sink 1] [sx xtrim_enable 0] [mid xtrim_enable] 0.23
via1 [gx xtrim_sink 0] [pady xtrim_sink]
m2run [gx xtrim_sink 0] $x_iref [pady xtrim_sink]
up23 $x_iref [pady xtrim_sink]
gate_up xtrim_enable 0 0.8
m2run [gx xtrim_enable 0] $x_dac $y_trim_enable
up23 $x_dac $y_trim_enable
set y_right_tap 57.6
strip_to xtrim_enable 1 $y_right_tap
tap_strip p 100.0 125.8 $y_right_tap
vwire m1 125.5 [expr {$y_vss + 0.5}] $en_vss_rail 0.6

# copy switch: four 5/0.5 fingers, ladder7 on the outer strips
set y_copy_top 35.0
set y_copy_drain 31.0
mos xcopy_switch n 5 0.5 4 100.0 $y_copy_top
gate_bar xcopy_switch
foreach k {0 2 4} { via1 [sx xcopy_switch $k] $y_ladder7 }
m2run [lane 0] [sx xcopy_switch 4] $y_ladder7
foreach k {1 3} { via1 [sx xcopy_switch $k] $y_copy_drain }
set x_copy_main [lindex $copy_drops 2]
m2run [sx xcopy_switch 1] $x_copy_main $y_copy_drain
m3run $x_copy_main $y_copy_drain $y_copy_bus
up23 $x_copy_main $y_copy_drain
via1 [gx xcopy_switch 3] [pady xcopy_switch]
m2run [gx xcopy_switch 3] $x_copy_enable [pady xcopy_switch]
up23 $x_copy_enable [pady xcopy_switch]
tap_strip p 97.0 103.0 [expr {$y_copy_top - 5.8}]

# IREF MIRROR ROW
# Ten reference and ten copy units of 8/4 on one diffusion with a dummy at
# each end. Units pair up on a shared drain, in the pair order
# R C C R R C C R R C, so the two centroids lie 0.2 pair (1.7 um) apart. The
# sources go down to the VSS strap.
set y_mirror_top 13.0
set mirror_x [expr {29.0 + 11 * 4.29 + 0.29}]
mos xmirror n 8 4 22 $mirror_x $y_mirror_top
set pair_roles {R C C R R C C R R C}
set y_iref_track 11.6
set y_copy_track 10.8
for {set j 0} {$j < 10} {incr j} {
    set k [expr {2 * $j + 2}]
    if {[lindex $pair_roles $j] eq "R"} {
        via1 [sx xmirror $k] $y_iref_track
    } else {
        via1 [sx xmirror $k] $y_copy_track
    }
}
foreach k {0 1 3 5 7 9 11 13 15 17 19 21 22} { strip_to xmirror $k [expr {$y_vss + 0.5}] }
m2run [sx xmirror 2] $x_iref $y_iref_track
up23 $x_iref $y_iref_track
m2run [sx xmirror 4] [sx xmirror 20] $y_copy_track
up23 $x_copy_main $y_copy_track
m3run $x_copy_main $y_copy_track $y_copy_drain
gate_bar xmirror 1 20
# the reference drains meet the gates at the west end of the bar
set x_diode [expr {[gx xmirror 1] - 1.0}]
via1 $x_diode [pady xmirror]
vwire m2 $x_diode $y_iref_track [pady xmirror] 0.4
hwire m2 $x_diode [sx xmirror 2] $y_iref_track 0.4
# dummy gates to the rail above
set y_mirror_rail 14.3
foreach k {0 21} {
    via1 [gx xmirror $k] [pady xmirror]
    via1 [gx xmirror $k] $y_mirror_rail
    vwire m2 [gx xmirror $k] [pady xmirror] $y_mirror_rail 0.4
}
tap_strip p 28.6 [expr {[sx xmirror 22] + 0.6}] $y_mirror_rail

# BIAS SINK ROW
# ibp and ibn sinks on one diffusion, then the IREF/20 pair and the ten-unit
# recovery tail on another, one dummy at each end.
set y_bias_top 23.4
set bias_x0 30.0
mos xbias_dummy0 n 8 4 1 [expr {$bias_x0 + 2.29}] $y_bias_top
mos xsinks n 8 4 2 [expr {$bias_x0 + 9.45}] $y_bias_top
# bias_sink, bias_sink_mid, vss, tail1 ... tail9, tail_drain
mos xtail n 8 4 12 [expr {$bias_x0 + 15.6 + 6 * 4.29}] $y_bias_top
mos xbias_dummy1 n 8 4 1 [expr {[sx xtail 12] + 5.0}] $y_bias_top
foreach name {xbias_dummy0 xbias_dummy1} {
    strip_to $name 0 $y_mirror_rail
    strip_to $name 1 $y_mirror_rail
    rect m1 [expr {[sx $name 0] - 0.115}] [expr {$y_bias_top - 0.3}] [expr {[sx $name 1] + 0.115}] \
        [expr {[pady $name] + 0.115}]
}
strip_to xsinks 1 $y_mirror_rail
strip_to xtail 2 $y_mirror_rail
gate_bar xsinks
gate_bar xtail
# iref to both bars from the east
via1 [gx xtail 11] [pady xtail]
m2run [gx xsinks 0] $x_iref [pady xtail]
up23 $x_iref [pady xtail]
via1 [gx xsinks 1] [pady xsinks]
# signal tracks west into the 1.8 V helper ring
set y_ibp_drain 16.0
set y_ibn_drain 16.6
set y_tail_drain 17.2
set y_bias_sink 17.8
foreach {name k y} [list xsinks 0 $y_ibp_drain xsinks 2 $y_ibn_drain xtail 12 $y_tail_drain \
        xtail 0 $y_bias_sink] {
    via1 [sx $name $k] $y
}

# TERMINAL CAPACITORS
# Over the R-2R array, which has no metal3 under them. Each top plate rises on
# metal4 to its bus.
set cap_y 46.0
foreach {name cx net_bus_y x_stack} [list xout_terminal_cap 40.0 $y_out_bus 35.0 \
        xdump_terminal_cap 63.8 $y_dump_bus 59.0] {
    place $name sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} $cx $cap_y
    via2 $x_stack $net_bus_y
    via3 $x_stack $net_bus_y
    rect m3 [expr {$x_stack - 0.25}] [expr {$net_bus_y - 0.25}] [expr {$x_stack + 0.25}] [expr {$net_bus_y + 0.25}]
    vwire m4 $x_stack [expr {$cap_y + 5.0}] [expr {$net_bus_y + 0.3}] 1.0
    # bottom plate to the tap strip between rows
    set x_plate [expr {$cx + 9.9}]
    via2 $x_plate 45.0
    via1 $x_plate 45.0
    hwire m2 [expr {$x_plate - 0.2}] [expr {$x_plate + 0.2}] 45.0 0.4
}


# G5V0D10V5 NMOS
set y_cascode_top 61.5
set y_small_top 47.0
set y_tail_row_top 40.0
mos xout_cascode nh 10 1 4 16.0 $y_cascode_top
mos xdump_cascode nh 10 1 4 22.6 $y_cascode_top
mos xreplica nh 2 1 1 14.0 $y_small_top
mos xgate_replica nh 2 1 1 16.2 $y_small_top
mos xgate_follower nh 2 1 1 18.4 $y_small_top
mos xbias_cascode nh 2 1 1 20.6 $y_small_top
mos xibp_cascode nh 4 1 1 14.0 $y_tail_row_top
mos xibn_cascode nh 4 1 1 16.2 $y_tail_row_top
mos xtail_cascode nh 4 1 1 18.4 $y_tail_row_top

# output cascodes: sources on their terminals, drains to iout and vdd
foreach {name y_s y_d} {xout_cascode 52.2 60.8 xdump_cascode 52.8 60.2} {
    foreach k {0 2 4} { via1 [sx $name $k] $y_s }
    foreach k {1 3} { via1 [sx $name $k] $y_d }
}
m2run [wl out_terminal] [sx xout_cascode 4] 52.2
up23 [wl out_terminal] 52.2
m2run [wl dump_terminal] [sx xdump_cascode 4] 52.8
up23 [wl dump_terminal] 52.8
to_west [sx xout_cascode 3] 60.8
m2run [wl vdd] [sx xdump_cascode 3] 60.2
up23 [wl vdd] 60.2
# cascode_gate: both bars, the replica diode and the PMOS replica
set x_cg_low 12.6
set x_cg_high 24.3
hwire m1 [expr {$x_cg_low - 0.2}] [expr {[gx xdump_cascode 3] + 0.48}] [pady xout_cascode] 0.23
stack13 $x_cg_low [pady xout_cascode]
stack13 $x_cg_high [pady xout_cascode]
via1 [sx xreplica 0] 46.6
via1 [gx xreplica 0] [pady xreplica]
vwire m2 [sx xreplica 0] 46.4 [pady xreplica] 0.4
m2run $x_cg_low [gx xreplica 0] [pady xreplica]
up23 $x_cg_low [pady xreplica]
m3run $x_cg_low [pady xreplica] [pady xout_cascode]
# follower_gate: gate_replica diode and the follower gate
hwire m1 [expr {[gx xgate_replica 0] - 0.48}] [expr {[gx xgate_follower 0] + 0.48}] [pady xgate_replica] 0.23
via1 [sx xgate_replica 0] 46.6
via1 15.9 [pady xgate_replica]
vwire m2 [sx xgate_replica 0] 46.4 [pady xgate_replica] 0.4
m2run [sx xgate_replica 0] 15.9 [pady xgate_replica]
set x_fg 23.5
via1 18.0 [pady xgate_replica]
m2run 18.0 $x_fg [pady xgate_replica]
up23 $x_fg [pady xgate_replica]
# replica_terminal, replica_gate
via1 [sx xreplica 1] 46.0
m2run [wl replica_terminal] [sx xreplica 1] 46.0
up23 [wl replica_terminal] 46.0
via1 [sx xgate_replica 1] 45.4
m2run [wl replica_gate] [sx xgate_replica 1] 45.4
up23 [wl replica_gate] 45.4
# follower drain to vddh and source to ladder_gate, below the row
strip_to xgate_follower 0 43.9
via1 [sx xgate_follower 0] 44.0
m2run [wl vddh] [sx xgate_follower 0] 44.0
up23 [wl vddh] 44.0
strip_to xgate_follower 1 43.3
via1 [sx xgate_follower 1] 43.4
m2run [wl ladder_gate] [sx xgate_follower 1] 43.4
up23 [wl ladder_gate] 43.4
# bias cascode: drain pmos_gate, source bias_sink, gate vdd
set x_pg 26.0
via1 [sx xbias_cascode 0] 46.6
m2run [sx xbias_cascode 0] $x_pg 46.6
up23 $x_pg 46.6
strip_to xbias_cascode 1 42.7
via1 [sx xbias_cascode 1] 42.8
m2run [wl bias_sink] [sx xbias_cascode 1] 42.8
up23 [wl bias_sink] 42.8
set y [gate_up xbias_cascode 0 0.7]
m2run [wl vdd] [gx xbias_cascode 0] $y
up23 [wl vdd] $y
# tail row: drains to the west pins, sources down to the switches, gates on ladder_gate
hwire m1 [expr {[gx xibp_cascode 0] - 0.48}] [expr {[gx xtail_cascode 0] + 0.48}] [pady xibp_cascode] 0.23
via1 13.6 [pady xibp_cascode]
m2run [wl ladder_gate] 13.6 [pady xibp_cascode]
up23 [wl ladder_gate] [pady xibp_cascode]
foreach {name y_d y_s net} {xibp_cascode 39.4 37.6 ibp_source xibn_cascode 38.8 37.0 ibn_source
        xtail_cascode 38.2 36.4 tail_source} {
    via1 [sx $name 0] $y_d
    to_west [sx $name 0] $y_d
    via1 [sx $name 1] $y_s
    m2run [wl $net] [sx $name 1] $y_s
    up23 [wl $net] $y_s
}
ring mvp 0.8 35.2 27.0 62.9

# G5V0D10V5 PMOS
# The VDDH replica branch in its own n-well and n+ ring: the reference diode
# on top, then the follower gate replica and the cascode gate replica.
set pmos_x 17.8
mos xpmos_reference ph 4 8 1 $pmos_x 79.6
mos xpmos_gate_replica ph 4 8 1 $pmos_x 74.6
mos xpmos_replica ph 4 8 1 $pmos_x 69.6
set x_pmos_gate 21.0
foreach name {xpmos_reference xpmos_gate_replica xpmos_replica} {
    via1 [sx $name 0] [mid $name]
    via1 $x_pmos_gate [pady $name]
}
vwire m2 [sx xpmos_reference 0] [mid xpmos_replica] [mid xpmos_reference] 0.4
vwire m2 $x_pmos_gate [pady xpmos_replica] [pady xpmos_reference] 0.4
via1 [sx xpmos_reference 1] [mid xpmos_reference]
m2run $x_pmos_gate $x_pg [mid xpmos_reference]
up23 $x_pg [mid xpmos_reference]
m3run $x_pg 46.6 [mid xpmos_reference]
via1 [sx xpmos_gate_replica 1] [mid xpmos_gate_replica]
m2run [sx xpmos_gate_replica 1] $x_fg [mid xpmos_gate_replica]
up23 $x_fg [mid xpmos_gate_replica]
m3run $x_fg [pady xgate_replica] [mid xpmos_gate_replica]
via1 [sx xpmos_replica 1] [mid xpmos_replica]
m2run [sx xpmos_replica 1] $x_cg_high [mid xpmos_replica]
up23 $x_cg_high [mid xpmos_replica]
m3run $x_cg_high [pady xout_cascode] [mid xpmos_replica]
# sources and ring on vddh
set pring {12.2 64.9 26.8 81.0}
lassign $pring rx1 ry1 rx2 ry2
rect nwell [expr {$rx1 - 0.6}] [expr {$ry1 - 0.6}] [expr {$rx2 + 0.6}] [expr {$ry2 + 0.6}]
ring mvn $rx1 $ry1 $rx2 $ry2
m2run $rx1 [sx xpmos_reference 0] [mid xpmos_gate_replica]
via1 $rx1 [mid xpmos_gate_replica]
via1 $rx1 70.0
m2run [wl vddh] $rx1 70.0
up23 [wl vddh] 70.0

# 1.8 V HELPERS
# Cascode gate replica diodes, the ladder gate and follower replica diodes,
# the park switch and the three bias switches.
# terminal diodes: vss, terminal_mid, replica_terminal, terminal_mid, vss
mos xterminal n 6 1 4 20.0 31.8
mos xterminal_park n 1 0.15 1 24.5 31.8
hwire m1 [expr {[gx xterminal 1] - 0.48}] [expr {[gx xterminal 2] + 0.48}] [pady xterminal] 0.23
set y_tm 28.0
via1 [sx xterminal 1] $y_tm
via1 [sx xterminal 3] $y_tm
m2run [gx xterminal 0] [sx xterminal_park 1] $y_tm
foreach k {0 3} {
    via1 [gx xterminal $k] [pady xterminal]
    vwire m2 [gx xterminal $k] $y_tm [pady xterminal] 0.4
}
strip_to xterminal_park 1 [expr {$y_tm - 0.1}]
via1 [sx xterminal_park 1] $y_tm
set y_rt [expr {[pady xterminal] + 0.6}]
via1 [sx xterminal 2] 30.0
vwire m2 [sx xterminal 2] 30.0 $y_rt 0.4
via1 [sx xterminal 2] [pady xterminal]
via1 [sx xterminal_park 0] [mid xterminal_park]
vwire m2 [sx xterminal_park 0] [mid xterminal_park] $y_rt 0.4
m2run [wl replica_terminal] [sx xterminal_park 0] $y_rt
up23 [wl replica_terminal] $y_rt
set y [gate_up xterminal_park 0 1.2]
m2run [wl enable_b] [gx xterminal_park 0] $y
up23 [wl enable_b] $y
foreach k {0 4} { strip_to xterminal $k 25.0 }
tap_strip p 16.5 27.0 25.0

# bias switches: drain towards the cascode, source from the sink row
set y_switch_top 20.2
foreach {name x net_d y_s y_d dy net_g x_sink} [list \
    xibp_switch 22.0 ibp_source 16.0 21.1 2.5 dac_enable [sx xsinks 0] \
    xibn_switch 24.0 ibn_source 16.6 21.7 3.1 dac_enable [sx xsinks 2] \
    xtail_switch 26.0 tail_source 17.2 22.3 3.7 recovery_enable [sx xtail 12]] {
    mos $name n 1 0.15 1 $x $y_switch_top
    strip_to $name 0 [expr {$y_s - 0.1}]
    via1 [sx $name 0] $y_s
    m2run [sx $name 0] $x_sink $y_s
    via1 [sx $name 1] [mid $name]
    vwire m2 [sx $name 1] [mid $name] $y_d 0.4
    m2run [wl $net_d] [sx $name 1] $y_d
    up23 [wl $net_d] $y_d
    set y [gate_up $name 0 $dy]
    m2run [wl $net_g] [gx $name 0] $y
    up23 [wl $net_g] $y
}
m2run [wl bias_sink] [sx xtail 0] $y_bias_sink
up23 [wl bias_sink] $y_bias_sink

# ladder gate and follower replica diodes: top, mid, vss
set chain_x 19.7
mos xgate_diodes n 2 6 2 $chain_x 14.0
mos xreplica_diodes n 2 6 2 $chain_x 8.0
foreach {name net} {xgate_diodes ladder_gate xreplica_diodes replica_gate} {
    set y [mid $name]
    via1 [sx $name 0] $y
    via1 [sx $name 1] $y
    via1 [expr {[sx $name 0] + 0.6}] [pady $name]
    via1 [expr {[sx $name 1] + 0.6}] [pady $name]
    foreach k {0 1} {
        vwire m2 [sx $name $k] $y [pady $name] 0.4
        m2run [sx $name $k] [expr {[sx $name $k] + 0.6}] [pady $name]
    }
    m2run [wl $net] [sx $name 0] $y
    up23 [wl $net] $y
    hwire m1 [sx $name 2] 26.9 [mid $name] 0.3
}
# The ring's top tap ends at 34.55, 0.215 um below the hvi of the g5v0d10v5
# ring above (hvi from 34.765); the kit's diff/tap.23 asks 0.18 um from hvi
# to 1.8 V diffusion or tap.
ring p 0.8 4.3 27.0 34.3

# WEST LANES
foreach {net y1 y2} [list \
        vddh $y_vddh 70.0 \
        dac_enable 22.7 $y_bus_dac \
        recovery_enable 23.9 $y_bus_recovery \
        enable_b [expr {[pady xterminal_park] + 1.2}] $y_bus_enable_b \
        ladder_gate [mid xgate_diodes] $y_gate_rail \
        vdd 47.975 $y_bus_shield \
        out_terminal 52.2 83.2 \
        dump_terminal 52.8 83.8 \
        replica_terminal $y_rt 46.0 \
        replica_gate [mid xreplica_diodes] 45.4 \
        bias_sink $y_bias_sink 42.8 \
        ibp_source 21.1 37.6 \
        ibn_source 21.7 37.0 \
        tail_source 22.3 36.4] {
    if {$net eq "recovery_enable"} { continue }
    m3run [wl $net] $y1 $y2
}
# recovery_enable drives only the tail switch, whose small gate the whole 73 um lane
# would charge while metal3 is etched (ratio 851 against 400), so the lane hops over
# metal4 just above the gate's stub.
set x [wl recovery_enable]
m3run $x 23.9 25.0
via3 $x 25.0
vwire m4 $x 24.8 27.8 0.4
via3 $x 27.6
m3run $x 27.6 $y_bus_recovery
foreach {net y} [list dac_enable $y_bus_dac recovery_enable $y_bus_recovery enable_b $y_bus_enable_b] {
    up23 [wl $net] $y
}
# the terminal buses climb over the PMOS ring before they turn west
foreach {net x y_bus y_turn} [list out_terminal 27.4 $y_out_bus 83.2 dump_terminal 28.2 $y_dump_bus 83.8] {
    up23 $x $y_bus
    m3run $x $y_bus $y_turn
    up23 $x $y_turn
    m2run [wl $net] $x $y_turn
    up23 [wl $net] $y_turn
}
# rails west to their lanes on metal1
foreach {net y} [list ladder_gate $y_gate_rail vdd $y_vdd_rail] {
    hwire m1 [expr {[wl $net] - 0.3}] 28.6 $y 0.5
    stack13 [wl $net] $y
}
set x [expr {[wl vddh]}]
up23 $x $y_vddh
via1 $x $y_vddh

# STRAPS
# VDDH and VSS along the bottom edge, end to end, so the level above can join
# them at either side.
hwire m2 0.0 $width $y_vddh 1.2
hwire m1 0.0 $width $y_vss 1.6
hwire m2 0.0 $width $y_vss 1.6
for {set x 2.0} {$x < $width - 1.0} {set x [expr {$x + 4.0}]} {
    if {abs($x - [wl vddh]) > 1.0} { via1 $x $y_vss }
}
# rings and rails down to the VSS strap
foreach x {0.8 27.0} { vwire m1 $x [expr {$y_vss + 0.5}] 4.3 0.5 }
vwire m1 28.4 [expr {$y_vss + 0.5}] 82.4 0.6

# iref lane from the top edge to the mirror row
to_top $x_iref $y_iref_track
up23 $x_iref [expr {[pady xtrim_chain4] + 0.125}]

# PORTS
# 1.8 V inputs, vdd and iref on the top edge on metal3, iout and the bias
# outputs on the west edge on metal2, the straps labelled at the west end.
set port_index 6
foreach {name x} $top_pins {
    switch $name {
        vdd { set index 21 }
        iref { set index 1 }
        default { set index $port_index; incr port_index }
    }
    label_port $name m3 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] $height $index
}
label_port iout m2 0.0 60.6 0.6 61.0 2
label_port ibp m2 0.0 39.2 0.6 39.6 3
label_port ibn m2 0.0 38.6 0.6 39.0 4
label_port iota m2 0.0 38.0 0.6 38.4 5
label_port vddh m2 0.0 0.0 0.6 1.2 22
label_port vss m2 0.0 1.4 0.6 3.0 23
} message]
if {$status} { fail $message }

# WRITE
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
