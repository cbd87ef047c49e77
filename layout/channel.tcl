set gds_out build/layout/channel.gds

proc fail {message} {
    puts stderr "channel.tcl: $message"
    exit 1
}

# BLOCKS
# Each drawn block is read from the GDS that its own script wrote.
# The generated devices are named after their parameters, so a device shared
# by two blocks is the same cell and is read once.
set drawn {output_stage recovery_ota divider level_shifter tgate}
gds noduplicates true
foreach cell $drawn {
    set path build/layout/$cell.gds
    if {![file exists $path]} { fail "$path is missing, run make layout" }
    gds read $path
}

# DIVIDER PINS
# The divider's pins are read from its own labels, so a pin that moves there
# is followed here.
set divider_pins [dict create]
load divider
foreach name {code7 code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
        dac_enable recovery_enable vdd iref iout ibp ibn iota vddh vss} {
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x2 <= $x1} { fail "divider has no pin $name" }
    dict set divider_pins $name [dict create x [expr {($x1 + $x2) / 400.0}] y [expr {($y1 + $y2) / 400.0}] \
        y1 [expr {$y1 / 200.0}] y2 [expr {$y2 / 200.0}]]
}
proc divider_pin {name key} { global divider_pins; return [dict get $divider_pins $name $key] }

drc off
load channel -silent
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

# The centre snaps to the 5 nm grid first, so that a via box keeps its size.
proc centred_box {x y size} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set half [expr {$size / 2.0}]
    box [internal [expr {$x - $half}]] [internal [expr {$y - $half}]] \
        [internal [expr {$x + $half}]] [internal [expr {$y + $half}]]
}

proc mcon {x y} { centred_box $x $y 0.17; paint mcon; centred_box $x $y 0.29; paint m1 }
proc via1 {x y} { centred_box $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { centred_box $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { centred_box $x $y 0.32; sky130::via3_draw }

# metal1 up to metal4
proc stack14 {x y} {
    via1 $x $y; via2 $x $y; via3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
}

proc label_port {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    label $name c $layer
    port make $index
}

# BLOCK PLACEMENT
# A block is placed by the lower left corner of its bounding box after the
# orientation is applied. at returns a point of the block's own drawing in
# channel coordinates.
set placed [dict create]

proc block {name cell x y orient} {
    global placed
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent 0 0
    identify probe_$name
    select cell probe_$name
    lassign [box values] x1 y1 x2 y2
    delete
    select clear
    set ox [expr {$x - $x1 / 200.0}]
    set oy [expr {$y - $y1 / 200.0}]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [internal $ox] [internal $oy]
    identify $name
    select clear
    dict set placed $name [dict create orient $orient ox $ox oy $oy \
        width [expr {($x2 - $x1) / 200.0}] height [expr {($y2 - $y1) / 200.0}]]
}

proc at {name x y} {
    global placed
    set p [dict get $placed $name]
    switch [dict get $p orient] {
        0   { set u $x; set v $y }
        90  { set u $y; set v [expr {-$x}] }
        180 { set u [expr {-$x}]; set v [expr {-$y}] }
        270 { set u [expr {-$y}]; set v $x }
        h   { set u [expr {-$x}]; set v $y }
        v   { set u $x; set v [expr {-$y}] }
    }
    return [list [expr {$u + [dict get $p ox]}] [expr {$v + [dict get $p oy]}]]
}

proc at_x {name x y} { return [lindex [at $name $x $y] 0] }
proc at_y {name x y} { return [lindex [at $name $x $y] 1] }

set status [catch {

# FLOORPLAN
# The output stage is turned a quarter clockwise, so its control edge faces
# north and its electrode edge south. That puts the held gate's capacitor in
# the north-west corner of the stage, where no wire of the channel passes.
# The OTA and the two test-bus gates sit in the strip under the stage. The
# divider stands east of the stage with its outputs towards it, and the level
# shifters above the divider, turned upside down so that their outputs face
# north, from where the controls run west above the stage and drop into it.
# The recovery switch sits beside the OTA at the foot of the ELEC riser, with
# the test-bus gates east of it, and its shifter closes the row at its east
# end. The buffer row runs along the north edge under the control pins.
set stage_y 26.5
set divider_x 123.0
set shifter_y 111.0
set shifter_x0 123.0
set shifter_pitch 16.0

block xout output_stage 0 $stage_y 90
block xota recovery_ota 1.0 1.0 90
block xdiv divider $divider_x 0 0
block xsw_recovery tgate 52.0 2.0 0
block xtb_anodic tgate 66.0 2.0 0
block xtb_cathodic tgate 80.0 2.0 0

set shifter_order {cathodic_bus anodic_bus sink_reset track park copy cathodic anodic source_enable recovery}
set shifter_inputs [dict create recovery recovery_enable] ;# where the input net is not the shifter's name
set index 0
foreach name $shifter_order {
    block xls_$name level_shifter [expr {$shifter_x0 + $index * $shifter_pitch}] $shifter_y v
    incr index
}
set shifter_top [expr {$shifter_y + [dict get $placed xls_copy height]}]

set stage_top [at_y xout 0 0]
set stage_right [at_x xout 0 111.5]
set divider_top [expr {[dict get $placed xdiv height]}]
set divider_inputs {}
foreach pin {code7 code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
        dac_enable} {
    lappend divider_inputs [string map {trim trim_bits} $pin] [at_x xdiv [divider_pin $pin x] 0]
}
set control_track0 [expr {$stage_top + 2.0}]
set control_pitch 0.7
set row_y [expr {$control_track0 + 10 * $control_pitch + 1.2}]
set channel_top [expr {$row_y + 2.72 + 1.0}]

# bottom band
set y_vss_link 21.75
set y_vddh_link 24.05
set y_iota 25.8

# gap between the stage and the divider
set x_vddh_spine 113.85
set x_vss_spine 117.35
set lane_iin 111.8
set lane_ibp 112.6
set lane_iota 115.0
set lane_ibn 115.8

# VSS ALONG THE WEST EDGE
# The stage's substrate ring runs up the west edge below the capacitor, and
# the copier returns its current into it there. A strap on metal2 and metal3
# beside the ring takes it down to the VSS pin and picks up the OTA's ring.
set vss_x1 0.3
set vss_x2 2.3
set vss_top [at_y xout 53.0 0]
rect m2 $vss_x1 0 $vss_x2 $vss_top
rect m3 $vss_x1 0 $vss_x2 $vss_top
set x_ring [at_x xout 0 2.3]
for {set y [expr {$stage_y + 4.0}]} {$y < $vss_top - 1.0} {set y [expr {$y + 4.0}]} {
    via1 $x_ring $y
    via2 1.3 $y
}
foreach x {0 5 10 15} {
    lassign [at xota $x -12.65] xv yv
    via1 $xv $yv
    via2 1.3 $yv
}
label_port vss m3 $vss_x1 0 $vss_x2 1.0 31

# ELECTRODE
# Straight down from the stage's electrode riser to the south edge.
set x_elec 49.75
set y_elec_riser [at_y xout 128.5 0]
vwire m4 $x_elec 0 [expr {$y_elec_riser + 0.2}] 1.5
foreach dx {-0.4 0.4} { via3 [expr {$x_elec + $dx}] $y_elec_riser }
label_port elec m4 [expr {$x_elec - 0.75}] 0 [expr {$x_elec + 0.75}] 1.0 3

# VMID
set x_vmid 40.0
set y_vmid_riser [at_y xout 130.0 0]
vwire m4 $x_vmid 0 [expr {$y_vmid_riser + 0.2}] 1.5
foreach dx {-0.4 0.4} { via3 [expr {$x_vmid + $dx}] $y_vmid_riser }
label_port vmid m4 [expr {$x_vmid - 0.75}] 0 [expr {$x_vmid + 0.75}] 1.0 2

# RECOVERY OTA
# inp on vmid, tail from the divider. inn and out join as ota_out, which
# reaches the electrode only through the recovery switch. The output
# capacitor covers the pair on metal3, and no other metal3 may come within
# 1.34 um of it, so inp climbs to metal3 outside the ring and inn joins out
# on metal2 under the capacitor.
set inp_points {}
foreach x {3.2 4.0} {
    lassign [at xota $x 11.2] xv yv
    via1 $xv $yv
    via2 [at_x xota $x 12.6] $yv
    lappend inp_points $yv
}
lassign [at xota 4.2 11.0] x1 y1
lassign [at xota 3.0 12.85] x2 y2
rect m2 $x1 $y1 $x2 $y2
set x_inp [at_x xota 4.0 12.6]
set y_inp [expr {([lindex $inp_points 0] + [lindex $inp_points 1]) / 2.0}]
vwire m3 $x_inp [expr {$y_inp - 0.6}] [expr {$y_inp + 0.6}] 0.4
hwire m3 [expr {$x_inp - 0.2}] [expr {$x_vmid + 0.6}] $y_inp 0.5
foreach dx {-0.4 0.4} { via3 [expr {$x_vmid + $dx}] $y_inp }

lassign [at xota 10.0 -11.2] x_inn y_inn
lassign [at xota 18.5 0] x_join y_join
via1 $x_inn $y_inn
vwire m2 $x_inn [expr {$y_join - 0.2}] [expr {$y_inn + 0.2}] 0.4
hwire m2 [expr {$x_inn - 0.2}] [expr {$x_join + 0.2}] $y_join 0.4
vwire m2 $x_join [expr {$y_join - 0.2}] [at_y xota 16.5 0] 0.4

# out east on metal3 past the ELEC riser, then round the west side of the
# switch into its a pin
set y_out [at_y xota 16.495 20.0]
foreach y {20.0 22.0} { via2 [at_x xota 16.495 $y] $y_out }
set x_ota_out [expr {[at_x xsw_recovery 0 0] - 0.8}]
set y_ota_out [expr {[at_y xsw_recovery 0 14.4] + 0.7}]
set x_switch_a [at_x xsw_recovery 5.5 14.4]
hwire m3 [expr {[at_x xota 16.495 20.0] - 0.2}] [expr {$x_ota_out + 0.2}] $y_out 0.5
vwire m3 $x_ota_out [expr {$y_out - 0.25}] [expr {$y_ota_out + 0.25}] 0.4
hwire m3 [expr {$x_ota_out - 0.2}] [expr {$x_switch_a + 0.2}] $y_ota_out 0.5
vwire m3 $x_switch_a [at_y xsw_recovery 5.5 14.0] [expr {$y_ota_out + 0.25}] 0.4

set x_tail [at_x xota -4.25 -4.0]
vwire m2 $x_tail [at_y xota -4.25 -4.0] [expr {$y_iota + 0.15}] 0.5
via1 $x_tail $y_iota
hwire m1 [expr {$x_tail - 0.2}] [expr {$lane_iota + 0.2}] $y_iota 0.3

# OTA supply: vddh ring up to the VDDH link
set x_ota_vddh [at_x xota 2.0 33.15]
foreach x {2.0 8.0 14.0} { via1 $x_ota_vddh [at_y xota $x 33.15] }
vwire m2 $x_ota_vddh [expr {[at_y xota 14.0 33.15] - 0.3}] [expr {$y_vddh_link + 0.75}] 0.6

# RECOVERY SWITCH
# b runs west along the south edge on metal3 into the ELEC riser.
set x_switch_b [at_x xsw_recovery 5.5 0]
set y_switch_b [at_y xsw_recovery 5.5 0]
vwire m2 $x_switch_b [expr {$y_switch_b - 0.1}] [expr {$y_switch_b + 0.3}] 0.4
vwire m2 $x_switch_b 0.3 $y_switch_b 1.0
foreach dx {-0.25 0.25} { via2 [expr {$x_switch_b + $dx}] 0.8 }
hwire m3 [expr {$x_elec - 0.75}] [expr {$x_switch_b + 0.5}] 0.8 1.0
foreach dx {-0.4 0.4} { via3 [expr {$x_elec + $dx}] 0.8 }

# TEST-BUS GATES
# a drops from the stage's psrc and nsnk risers and b joins the TBUS strap
# along the south edge.
foreach {gate riser} {xtb_anodic 121.0 xtb_cathodic 115.5} {
    set x_a [at_x $gate 5.5 14.4]
    set y_riser [at_y xout $riser 0]
    vwire m4 $x_a [at_y $gate 5.5 11.6] [expr {$y_riser + 0.2}] 1.5
    foreach dx {-0.4 0.4} { via3 [expr {$x_a + $dx}] $y_riser }
    foreach y {12.0 13.6} { via3 $x_a [at_y $gate 5.5 $y] }

    set x_b [at_x $gate 5.5 0]
    set y_b [at_y $gate 5.5 0]
    vwire m2 $x_b [expr {$y_b - 0.1}] [expr {$y_b + 0.3}] 0.4
    foreach layer {m2 m3} { vwire $layer $x_b 0.1 $y_b 1.5 }
    foreach dx {-0.4 0.4} { via2 [expr {$x_b + $dx}] 0.8; via3 [expr {$x_b + $dx}] 0.8 }
}

# gate rails from metal4 risers into the links
foreach gate {xsw_recovery xtb_anodic xtb_cathodic} {
    foreach {side x_local y_link} [list vss 0.4 $y_vss_link vddh 11.8 $y_vddh_link] {
        set x [at_x $gate $x_local 0]
        foreach y {6.0 9.0} { stack14 $x [at_y $gate 0 $y] }
        vwire m4 $x [at_y $gate 0 5.6] [expr {$y_link + 0.75}] 0.8
        foreach dy {-0.4 0.4} { via3 $x [expr {$y_link + $dy}] }
    }
}
set x_tbus1 [at_x xtb_anodic 5.5 0]
set x_tbus2 [at_x xtb_cathodic 5.5 0]
hwire m4 [expr {$x_tbus1 - 0.5}] [expr {$x_tbus2 + 0.5}] 0.8 1.6
label_port tbus m4 [expr {($x_tbus1 + $x_tbus2) / 2.0 - 0.75}] 0 \
    [expr {($x_tbus1 + $x_tbus2) / 2.0 + 0.75}] 1.0 4

# SUPPLY LINKS AND SPINES
# VSS and VDDH cross the bottom band on metal3 and rise between the stage
# and the divider on metal4, each between the metal3 lanes of the bias lines
# and the test-bus controls, so that no via of a spine lands on a lane.
hwire m3 $vss_x1 [expr {$x_vss_spine + 0.75}] $y_vss_link 1.5
hwire m3 [expr {$x_ota_vddh - 0.3}] [expr {$x_vddh_spine + 0.75}] $y_vddh_link 1.5
foreach dy {-0.4 0.4} {
    via2 $x_ota_vddh [expr {$y_vddh_link + $dy}]
    via3 $x_vddh_spine [expr {$y_vddh_link + $dy}]
    via3 $x_vss_spine [expr {$y_vss_link + $dy}]
}

# VDDH
# The master takes its current from the VDDH strap of its mirror row, which
# reaches the stage's north edge. The pin is on the north edge above it.
set x_vddh_pin 75.0
lassign [at xout 2.5 94.0] x_strap y_strap_a
set y_strap_b [at_y xout 3.5 94.0]
set y_vddh_bar [expr {($y_strap_a + $y_strap_b) / 2.0}]
foreach y [list $y_strap_a $y_strap_b] {
    via2 $x_strap $y
    via3 $x_strap $y
}
rect m3 [expr {$x_strap - 0.3}] [expr {$y_strap_b - 0.3}] [expr {$x_strap + 0.3}] [expr {$y_strap_a + 0.3}]
hwire m4 $x_vddh_pin [expr {$x_vddh_spine + 0.75}] $y_vddh_bar 1.5
vwire m4 $x_vddh_pin [expr {$y_vddh_bar - 0.75}] $channel_top 1.5
vwire m4 $x_vddh_spine [at_y xdiv 0 [divider_pin vddh y1]] [expr {$y_vddh_bar + 0.75}] 1.5
label_port vddh m4 [expr {$x_vddh_pin - 0.75}] [expr {$channel_top - 1.0}] \
    [expr {$x_vddh_pin + 0.75}] $channel_top 30

# shifter rails: vddh along the south edge of the flipped row, vss along the north
set x_first [expr {$shifter_x0 + 0.5}]
set y_shifter_vddh [at_y xls_cathodic_bus 0 24.0]
set y_shifter_vss [at_y xls_cathodic_bus 0 0.4]
set y_shifter_vdd [at_y xls_cathodic_bus 0 19.6]
hwire m2 [expr {$x_vddh_spine - 0.5}] [expr {$x_first + 1.0}] $y_shifter_vddh 1.5
hwire m2 [expr {$x_vss_spine - 0.5}] [expr {$x_first + 1.0}] $y_shifter_vss 1.5
foreach dx {0 0.8} {
    via1 [expr {$x_first + $dx}] $y_shifter_vddh
    via1 [expr {$x_first + $dx}] $y_shifter_vss
}
vwire m4 $x_vss_spine [at_y xdiv 0 [divider_pin vss y]] [expr {$row_y + 0.5}] 1.5
foreach {x y} [list $x_vddh_spine $y_shifter_vddh $x_vss_spine $y_shifter_vss] {
    foreach dx {-0.25 0.25} { via2 [expr {$x + $dx}] $y; via3 [expr {$x + $dx}] $y }
    hwire m3 [expr {$x - 0.5}] [expr {$x + 0.5}] $y 0.6
}

# DIVIDER RAILS AND OUTPUTS
# The rails leave the divider's west edge on metal2 into the spines. iout,
# ibp and ibn rise in the gap to the stage, iota falls to the bottom band.
# Outside the divider each stub is 1.5 um wide, VDDH from the south edge up
# and VSS shifted north to keep its spacing, inside it keeps to the strap.
foreach {rail x_spine} [list vddh $x_vddh_spine vss $x_vss_spine] {
    set y1 [at_y xdiv 0 [divider_pin $rail y1]]
    set y2 [at_y xdiv 0 [divider_pin $rail y2]]
    set y [expr {$rail eq "vddh" ? $y1 + 0.75 : $y2 - 0.35}]
    hwire m2 [expr {$x_spine - 0.5}] [expr {$divider_x - 0.6}] $y 1.5
    set inset [expr {$rail eq "vss" ? 0.25 : 0.1}]
    rect m2 [expr {$divider_x - 0.8}] [expr {$y1 + $inset}] [expr {$divider_x + 1.0}] [expr {$y2 - 0.1}]
    foreach dx {-0.25 0.25} { via2 [expr {$x_spine + $dx}] $y; via3 [expr {$x_spine + $dx}] $y }
    hwire m3 [expr {$x_spine - 0.5}] [expr {$x_spine + 0.5}] $y 0.6
}
foreach {pin lane} [list iout $lane_iin ibp $lane_ibp ibn $lane_ibn iota $lane_iota] {
    set y [at_y xdiv 0 [divider_pin $pin y]]
    hwire m2 [expr {$lane - 0.2}] [expr {$divider_x + 0.3}] $y 0.4
    via2 $lane $y
}
set y_iin_bar [expr {$stage_top + 0.55}]
set y_ibp_bar [expr {$stage_top + 1.25}]
foreach {lane y_from y_to x_port} [list \
        $lane_iin [at_y xdiv 0 [divider_pin iout y]] $y_iin_bar [at_x xout 0 107.64] \
        $lane_ibp [at_y xdiv 0 [divider_pin ibp y]] $y_ibp_bar [at_x xout 0 87.64]] {
    vwire m3 $lane [expr {$y_from - 0.2}] [expr {$y_to + 0.2}] 0.4
    via2 $lane $y_to
    hwire m2 [expr {$x_port - 0.2}] [expr {$lane + 0.2}] $y_to 0.4
    vwire m2 $x_port $stage_top [expr {$y_to + 0.2}] 0.4
}
set y_ibn [at_y xout 101.0 111.5]
vwire m3 $lane_ibn [expr {[at_y xdiv 0 [divider_pin ibn y]] - 0.2}] [expr {$y_ibn + 0.2}] 0.4
via2 $lane_ibn $y_ibn
hwire m2 [expr {$stage_right - 0.5}] [expr {$lane_ibn + 0.2}] $y_ibn 0.4
vwire m3 $lane_iota [expr {$y_iota - 0.2}] [expr {[at_y xdiv 0 [divider_pin iota y]] + 0.2}] 0.4
via2 $lane_iota $y_iota
via1 $lane_iota $y_iota

# SWITCH CONTROLS
# From the bus and recovery shifters west on metal2 to their lanes, down the
# gap on metal3 and west again under the stage to the gates. In the south the
# farthest gate takes the highest track, so no drop crosses another track.
set switch_lines [list \
    anodic_bus out     xtb_anodic   2.6 118.8 20.4 \
    anodic_bus out_b   xtb_anodic   9.0 119.6 19.6 \
    cathodic_bus out   xtb_cathodic 2.6 120.4 18.8 \
    cathodic_bus out_b xtb_cathodic 9.0 121.2 18.0 \
    recovery out       xsw_recovery 2.6 122.0 22.0 \
    recovery out_b     xsw_recovery 9.0 122.8 21.2]
set track_north [expr {$shifter_top + 1.2}]
set index 0
foreach {shifter pin gate x_local lane y_south} $switch_lines {
    set x_pin [at_x xls_$shifter [expr {$pin eq "out" ? 6.5 : 7.3}] 0]
    set y_north [expr {$track_north + $index * 0.8}]
    vwire m3 $x_pin $shifter_top [expr {$y_north + 0.2}] 0.4
    via2 $x_pin $y_north
    hwire m2 $lane $x_pin $y_north 0.4
    via2 $lane $y_north
    vwire m3 $lane [expr {$y_south - 0.2}] [expr {$y_north + 0.2}] 0.4
    via2 $lane $y_south
    set x_en [at_x $gate $x_local 14.4]
    hwire m2 [expr {$x_en - 0.2}] $lane $y_south 0.4
    vwire m2 $x_en [at_y $gate $x_local 14.0] $y_south 0.4
    incr index
}

# STAGE CONTROLS
# Each line rises on metal3 from its shifter, runs west on its own metal2
# track above the stage and drops on metal3 into the stage's port.
set control_lines {
    sink_reset out_b 51  track out_b 52  track out 53  park out 55  copy out 56
    cathodic out 57  anodic out 58  anodic out_b 59  cathodic out_b 60  park out_b 61
    source_enable out_b 62
}
set index 0
foreach {shifter pin port_y} $control_lines {
    set x_pin [at_x xls_$shifter [expr {$pin eq "out" ? 6.5 : 7.3}] 0]
    set x_port [at_x xout 0 $port_y]
    set y_track [expr {$control_track0 + $index * $control_pitch}]
    vwire m3 $x_pin $shifter_top [expr {$y_track + 0.2}] 0.4
    via2 $x_pin $y_track
    hwire m2 $x_port $x_pin $y_track 0.3
    via2 $x_port $y_track
    vwire m3 $x_port [expr {$stage_top + 0.3}] [expr {$y_track + 0.2}] 0.4
    via2 $x_port [expr {$stage_top + 0.5}]
    vwire m2 $x_port $stage_top [expr {$stage_top + 0.7}] 0.4
    incr index
}


# INTERFACE BUFFERS
# One row of the kit's cells on VDD and VSS along the north edge, a tap cell
# every 27 sites and fill cells between. The inputs reach their pins on a
# short metal2 stub. Each output runs south on metal4 to the input it drives,
# so the long wire hangs on the buffer's drain and not on a bare gate, which
# kept the antenna ratio of the first floor plan's inputs at 655.
set row_x0 [expr {$shifter_x0 + 0.44}]
set site 0.46
set tap_pitch [expr {27 * $site}]
set kit sky130_fd_sc_hd
set cell_sites [dict create buf_2 4 inv_2 3 tapvpwrvgnd_1 1 fill_1 1 fill_2 2 fill_4 4 fill_8 8]
set pin_a [dict create buf_2 {0.265 1.17} inv_2 {0.27 1.2}]
set pin_x [dict create buf_2 {1.19 2.0} inv_2 {0.75 2.0}]

proc row_cell {cell x name} {
    global kit row_y
    box 0 0 0 0
    getcell ${kit}__$cell 0 child 0 0 parent [internal $x] [internal $row_y]
    identify $name
    select clear
}

# buffers, each with the x of the pin it drives and the block it drives
set buffers {}
foreach name $shifter_order {
    set cell [expr {$name eq "sink_reset" ? "inv_2" : "buf_2"}]
    set net [expr {[dict exists $shifter_inputs $name] ? [dict get $shifter_inputs $name] : $name}]
    lappend buffers [list $net $cell [at_x xls_$name 3.3 24.4] shifter]
}
foreach {net x} $divider_inputs {
    lappend buffers [list $net buf_2 $x divider]
}
set buffers [lsort -real -index 2 $buffers]

set taps {}
for {set x $row_x0} {$x < $row_x0 + 160.0} {set x [expr {$x + $tap_pitch}]} { lappend taps $x }

set slots {}
set cursor [expr {$row_x0 + $site}]
set buffer_at [dict create]
foreach entry $buffers {
    lassign $entry net cell target side
    set width [expr {[dict get $cell_sites $cell] * $site}]
    set x [expr {max($target - [lindex [dict get $pin_x $cell] 0], $cursor)}]
    set x [expr {$row_x0 + ceil(($x - $row_x0) / $site - 1e-6) * $site}]
    foreach tap $taps {
        if {$x < $tap + $site - 1e-6 && $x + $width > $tap + 1e-6} { set x [expr {$tap + $site}] }
    }
    row_cell $cell $x xb_$net
    lappend slots [list $x [expr {$x + $width}]]
    dict set buffer_at $net [list $cell $x]
    set cursor [expr {$x + $width}]
}
set row_x1 $cursor
foreach tap $taps {
    if {$tap < $row_x1 + $site} {
        row_cell tapvpwrvgnd_1 $tap tap_[llength $slots]
        lappend slots [list $tap [expr {$tap + $site}]]
    }
}
set slots [lsort -real -index 0 $slots]
set row_x1 [expr {max($row_x1, [lindex $slots end 1])}]

# fill every gap so that the well and the rails run through
set x $row_x0
set fill 0
foreach slot [concat $slots [list [list $row_x1 $row_x1]]] {
    set gap [expr {round(([lindex $slot 0] - $x) / $site)}]
    foreach size {8 4 2 1} {
        while {$gap >= $size} {
            row_cell fill_$size $x fill_$fill
            incr fill
            set x [expr {$x + $size * $site}]
            set gap [expr {$gap - $size}]
        }
    }
    set x [lindex $slot 1]
}

proc buffer_pin {net which} {
    global buffer_at pin_a pin_x row_y
    lassign [dict get $buffer_at $net] cell x
    set offset [dict get [set $which] $cell]
    return [list [expr {$x + [lindex $offset 0]}] [expr {$row_y + [lindex $offset 1]}]]
}

set port_index [dict create iref 1 vmid 2 elec 3 tbus 4 dac_enable 5 recovery_enable 6 \
    code7 7 code6 8 code5 9 code4 10 code3 11 code2 12 code1 13 code0 14 \
    trim_bits4 15 trim_bits3 16 trim_bits2 17 trim_bits1 18 trim_bits0 19 \
    copy 20 track 21 sink_reset 22 source_enable 23 cathodic 24 anodic 25 \
    cathodic_bus 26 anodic_bus 27 park 28 vdd 29 vddh 30 vss 31]
set y_shifter_jog [expr {$shifter_y - 0.7}]
set shifter_jogs {}
set drops {}
set risers {}
foreach entry $buffers {
    lassign $entry net cell target side
    lassign [buffer_pin $net pin_a] x y
    mcon $x $y
    via1 $x $y
    vwire m2 $x [expr {$y - 0.2}] $channel_top 0.3
    label_port $net m2 [expr {$x - 0.15}] [expr {$channel_top - 1.0}] [expr {$x + 0.15}] $channel_top \
        [dict get $port_index $net]

    lassign [buffer_pin $net pin_x] x y
    mcon $x $y
    stack14 $x $y
    lappend risers [list $net $x 0.4]
    if {$side eq "divider"} {
        lappend drops [list $net $x $y $target 0.4]
        continue
    }
    vwire m4 $x [expr {$y_shifter_jog - 0.2}] $y 0.4
    via3 $x $y_shifter_jog
    hwire m3 [expr {min($x, $target) - 0.2}] [expr {max($x, $target) + 0.2}] $y_shifter_jog 0.4
    vwire m3 $target $y_shifter_jog [expr {$shifter_y + 0.3}] 0.4
    foreach jog $shifter_jogs {
        lassign $jog x1 x2
        if {max($x, $target) + 0.7 > $x1 && min($x, $target) - 0.7 < $x2} {
            fail "shifter input jogs overlap at $net"
        }
    }
    lappend shifter_jogs [list [expr {min($x, $target)}] [expr {max($x, $target)}]]
}

# VDD AND IREF RISERS
# Both come down the east end over the last shifter, whose metal3 stops
# 2.4 um short of its east edge, so VDD can take the shifters' strap there.
set x_shifter_end [expr {$shifter_x0 + [llength $shifter_order] * $shifter_pitch}]
set x_vdd [expr {$x_shifter_end - 1.0}]
set x_iref [expr {$x_vdd - 1.5}]
set y_vpwr [expr {$row_y + 2.72}]
if {$x_iref < $row_x1 + 0.5} { fail "the buffer row runs into the VDD and IREF risers" }
hwire m1 [expr {$row_x1 - 0.5}] [expr {$x_vdd + 0.5}] $y_vpwr 0.48
hwire m2 [expr {$x_vdd - 0.5}] [expr {$x_vdd + 0.5}] $y_shifter_vdd 0.5
foreach dy {-0.3 0.3} {
    stack14 $x_vdd [expr {$y_vpwr + $dy}]
}
rect m3 [expr {$x_vdd - 0.3}] [expr {$y_vpwr - 0.7}] [expr {$x_vdd + 0.3}] [expr {$y_vpwr + 0.7}]
foreach dx {-0.25 0.25} {
    via2 [expr {$x_vdd + $dx}] $y_shifter_vdd
    via3 [expr {$x_vdd + $dx}] $y_shifter_vdd
}
hwire m3 [expr {$x_vdd - 0.5}] [expr {$x_vdd + 0.5}] $y_shifter_vdd 0.6
label_port vdd m4 [expr {$x_vdd - 0.5}] [expr {$channel_top - 1.0}] \
    [expr {$x_vdd + 0.5}] $channel_top 29
label_port iref m4 [expr {$x_iref - 0.2}] [expr {$channel_top - 1.0}] \
    [expr {$x_iref + 0.2}] $channel_top 1
lappend drops [list vdd $x_vdd $channel_top [at_x xdiv [divider_pin vdd x] 0] 1.0]
lappend drops [list iref $x_iref $channel_top [at_x xdiv [divider_pin iref x] 0] 0.4]
lappend risers [list vdd $x_vdd 1.0] [list iref $x_iref 0.4]

set risers [lsort -real -index 1 $risers]
foreach west [lrange $risers 0 end-1] east [lrange $risers 1 end] {
    if {[lindex $east 1] - [lindex $west 1] < ([lindex $east 2] + [lindex $west 2]) / 2.0 + 0.4} {
        fail "metal4 risers of [lindex $west 0] and [lindex $east 0] too close"
    }
}

# DIVIDER DROPS
# Each input of the divider, VDD and IREF comes down on metal4, turns on a
# metal3 track between the divider and the shifters and drops onto its pin. The pins at the east
# end sit 0.8 um apart, closer than the buffers, so a track that passes over
# another drop's pin is stacked above that drop's track.
set extents [dict create]
foreach drop $drops {
    lassign $drop net x y target width
    set pad [expr {$width > 0.5 ? 0.4 : 0.2}]
    dict set extents $net [list [expr {min($x - $pad, $target - 0.2)}] [expr {max($x + $pad, $target + 0.2)}]]
}
set above {}
foreach upper $drops {
    lassign [dict get $extents [lindex $upper 0]] x1 x2
    foreach lower $drops {
        set target [lindex $lower 3]
        if {$upper ne $lower && $target + 0.2 > $x1 - 0.3 && $target - 0.2 < $x2 + 0.3} {
            lappend above [list [lindex $upper 0] [lindex $lower 0]]
        }
    }
}
set level [dict create]
foreach drop $drops { dict set level [lindex $drop 0] 0 }
for {set pass 0} {$pass <= [llength $drops]} {incr pass} {
    set moved 0
    foreach pair $above {
        lassign $pair upper lower
        if {[dict get $level $upper] <= [dict get $level $lower]} {
            dict set level $upper [expr {[dict get $level $lower] + 1}]
            set moved 1
        }
    }
    if {!$moved} break
}
if {$moved} { fail "divider drops cross each other" }
foreach first $drops {
    foreach second $drops {
        set a [lindex $first 0]; set b [lindex $second 0]
        if {$a eq $b || [dict get $level $a] != [dict get $level $b]} continue
        lassign [dict get $extents $a] a1 a2
        lassign [dict get $extents $b] b1 b2
        if {$a2 + 0.3 > $b1 && $b2 + 0.3 > $a1} { fail "divider drops $a and $b share a track" }
    }
}

foreach drop $drops {
    lassign $drop net x y target width
    set y_turn [expr {$divider_top + 1.0 + [dict get $level $net] * 0.8}]
    if {$y_turn > $y_shifter_jog - 0.8} { fail "divider drops run out of tracks at $net" }
    vwire m4 $x [expr {$y_turn - ($width > 0.5 ? 0.5 : 0.2)}] $y $width
    if {$width > 0.5} {
        foreach dx {-0.2 0.2} { via3 [expr {$x + $dx}] $y_turn }
    } else {
        via3 $x $y_turn
    }
    lassign [dict get $extents $net] x1 x2
    rect m3 $x1 [expr {$y_turn - 0.2}] $x2 [expr {$y_turn + 0.2}]
    vwire m3 $target [expr {$divider_top - 0.3}] $y_turn 0.4
}

# The recovery tail runs at all times, so its enable is strapped to the
# divider's vdd pin beside it, under the lowest drop track.
set x_enable [at_x xdiv [divider_pin recovery_enable x] 0]
set x_vdd_pin [at_x xdiv [divider_pin vdd x] 0]
rect m3 [expr {$x_enable - 0.2}] [expr {$divider_top - 0.3}] [expr {$x_vdd_pin + 0.2}] [expr {$divider_top + 0.4}]

# VSS from the spine to the row's ground rail
hwire m2 [expr {$x_vss_spine - 0.5}] [expr {$row_x0 + 1.2}] $row_y 0.6
foreach dx {0.23 0.69} { via1 [expr {$row_x0 + $dx}] $row_y }
foreach dx {-0.25 0.25} { via2 [expr {$x_vss_spine + $dx}] $row_y; via3 [expr {$x_vss_spine + $dx}] $row_y }
hwire m3 [expr {$x_vss_spine - 0.5}] [expr {$x_vss_spine + 0.5}] $row_y 0.6

} message]
if {$status} { fail $message }

# WRITE
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
