# COPIER CASCODE BIAS SIZES
# Kept together so that a resize of the bias branch is one edit here.
set bn1_w 2;   set bn1_l 4; set bn1_nf 1
set bn2_w 6;   set bn2_l 4; set bn2_nf 1
set bn3_w 7.2; set bn3_l 1; set bn3_nf 1
set bn4_w 1.2; set bn4_l 2; set bn4_nf 1

set gds_out build/layout/output_stage.gds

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
    kit_puts stderr "output_stage.tcl: $message"
    exit 1
}

drc off
load output_stage -silent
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
proc via4 {x y} { centred_box $x $y 1.18; sky130::via4_draw }

# metal1 up to metal3
proc stack13 {x y} { via1 $x $y; via2 $x $y }

proc label_port {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    port make $index
}

# DEVICE PLACEMENT
# A device is placed by its generator origin, the centre of its finger row.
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

proc place {name generator params x y {orient 0}} {
    set def [generate $generator $params]
    box 0 0 0 0
    getcell $def $orient child 0 0 parent [internal $x] [internal $y]
    identify $name
    select clear
}

# A MOS device with its gate contacts on top only. The strip pitch, the
# offset of the strip centres below the origin and the gate contact height are
# the generator's own for g5v0d10v5 with topc 1 botc 0, read from its output.
proc mos {name type w l nf x y} {
    global devices
    place $name sky130_fd_pr__${type}_g5v0d10v5 \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0] $x $y
    if {$type eq "nfet"} {
        set yoff -0.155; set gate_gap 0.12
    } else {
        set yoff -0.18; set gate_gap 0.14
    }
    dict set devices $name [dict create x $x y $y w $w l $l nf $nf \
        pitch [expr {$l + 0.29}] yoff $yoff \
        gate_y [expr {$y + $w / 2.0 + $gate_gap}]]
}

proc dev {name key} { global devices; return [dict get $devices $name $key] }

proc strip_x {name k} {
    return [expr {[dev $name x] + ($k - [dev $name nf] / 2.0) * [dev $name pitch]}]
}

proc strip_y {name} { return [expr {[dev $name y] + [dev $name yoff]}] }

proc diff_top {name} { return [expr {[strip_y $name] + [dev $name w] / 2.0}] }
proc diff_bottom {name} { return [expr {[strip_y $name] - [dev $name w] / 2.0}] }

# Strips of one parity (0 even, 1 odd), as a list of x.
proc strips {name parity} {
    set result {}
    for {set k $parity} {$k <= [dev $name nf]} {incr k 2} {
        lappend result [strip_x $name $k]
    }
    return $result
}

# via1 on every strip of one parity at height y
proc tap {name parity y} {
    foreach x [strips $name $parity] { via1 $x $y }
    return [strips $name $parity]
}

# metal1 bar over every gate contact
proc gate_bar {name {left_extra 0} {right_extra 0}} {
    set half [expr {[dev $name l] / 2.0 - 0.02}]
    set first [expr {[strip_x $name 0] + [dev $name pitch] / 2.0}]
    set last [expr {[strip_x $name [dev $name nf]] - [dev $name pitch] / 2.0}]
    hwire m1 [expr {$first - $half - $left_extra}] [expr {$last + $half + $right_extra}] \
        [dev $name gate_y] 0.23
    return [dev $name gate_y]
}

# metal1 strip extended below the device to y
proc strip_down {name k y} {
    vwire m1 [strip_x $name $k] $y [strip_y $name] 0.23
}

# Guard ring on the centre line x1 y1 x2 y2, metal1 on top of its li.
proc guard_ring {x1 y1 x2 y2 kind} {
    set rules [dict merge $sky130::ruleset [dict create full_metal 1 \
        rlcov 100 tbcov 100 grc 1 glc 1 gtc 1 gbc 1]]
    if {$kind eq "n"} {
        dict set rules plus_diff_type mvnsd
        dict set rules plus_contact_type mvnsc
        dict set rules sub_type nwell
        dict set rules guard_sub_type nwell
        dict set rules guard_sub_surround 0.33
    } else {
        dict set rules plus_diff_type mvpsd
        dict set rules plus_contact_type mvpsc
        dict set rules sub_type psub
    }
    centred_box [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 0
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $rules
    # mcon and metal1 along each side, clear of the corners
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        box [internal [expr {$ax + 0.5}]] [internal [expr {$ay - 0.085}]] \
            [internal [expr {$bx - 0.5}]] [internal [expr {$ay + 0.085}]]
        sky130::mcon_draw horz
    }
    foreach {ax ay bx by} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        box [internal [expr {$ax - 0.085}]] [internal [expr {$ay + 0.5}]] \
            [internal [expr {$ax + 0.085}]] [internal [expr {$by - 0.5}]]
        sky130::mcon_draw vert
    }
    hwire m1 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y1 0.4
    hwire m1 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y2 0.4
    vwire m1 $x1 [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    vwire m1 $x2 [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
}

set status [catch {

# FLOORPLAN
# The n-well with the master and the PMOS switches is on top, the substrate
# devices below it, and the hold capacitor in the south-west corner. Control
# lines enter from the west edge in the channel between the two regions,
# which is also the latch-up guard band, and the electrode is the east edge.
set unit_pitch 6.6
set unit_x0 7.0
set row_c 80.0             ;# master cascode row
set row_m 100.0            ;# master mirror row
set row_copier 10.0
set row_cascode 26.0
set switch_y 23.155        ;# track switch, its dummy and the reset
set east_n 80.0
set east_p 26.0
set elec_x 128.5
set vmid_x 130.0

set nring {1.5 66.0 127.5 110.0}
set pring {52.0 2.0 127.5 35.0}

# channel lines: height, the switch they drive and where they turn
# Lines that turn up are ordered by their turn, west at the top, and lines
# that turn down the other way, so that no drop crosses another line. park
# switches in HOLD and GAP while ng is held, so a free track separates it from
# the held-gate lines.
set channel {
    source_enable_b 62.0 xsen    108.5
    park_b          61.0 xpark_p 110.5
    cathodic_b      60.0 xcap    117.6
    anodic_b        59.0 xanp    123.6
    anodic          58.0 xann    123.6
    cathodic        57.0 xcan    117.6
    copy            56.0 xscp    112.5
    park            55.0 xpark_n 104.0
    track           53.0 xtk     63.0
    track_b         52.0 xtd     59.5
    sink_reset      51.0 xrs     56.0
}

# MASTER ROWS
# D O O O O O I O O O O O D, the cascode row below in the same order
set columns {dummy out out out out out in out out out out out dummy}
set index 0
set out_index 0
foreach role $columns {
    set x [expr {$unit_x0 + $index * $unit_pitch}]
    switch $role {
        dummy { set mname dmm$index; set cname dmc$index }
        in    { set mname xmi; set cname xci }
        out   { set mname xmo$out_index; set cname xco$out_index; incr out_index }
    }
    mos $mname pfet 15 1 4 $x $row_m
    mos $cname pfet 15 1 4 $x $row_c
    lappend master_m $mname
    lappend master_c $cname
    lappend master_role $role
    incr index
}

# mirror row, sources on the VDDH strap
set y_vddh [expr {$row_m - 6.0}]
set y_psm_m [expr {$row_m - 2.5}]
set y_psi_m [expr {$row_m + 3.5}]
foreach name $master_m role $master_role {
    tap $name 0 $y_vddh
    switch $role {
        dummy { tap $name 1 $y_vddh }
        out   { tap $name 1 $y_psm_m }
        in    { tap $name 1 $y_psi_m }
    }
}
set east_unit [lindex $master_m end]
# Two vias into the ring, because one via1 carries 0.29 mA in the kit's rules and the
# strap carries the full-scale source and the master, 0.28 mA.
hwire m2 [expr {[lindex $nring 0] - 0.2}] [expr {[strip_x $east_unit 4] + 0.3}] $y_vddh 1.0
via1 [lindex $nring 0] [expr {$y_vddh - 0.225}]
via1 [lindex $nring 0] [expr {$y_vddh + 0.225}]
hwire m2 [expr {[strip_x xmo0 1] - 0.3}] [expr {[strip_x xmo9 3] + 0.3}] $y_psm_m 0.4
hwire m2 [expr {[strip_x xmi 1] - 0.3}] [expr {[strip_x xmi 3] + 0.3}] $y_psi_m 0.4
hwire m1 [expr {[strip_x xmo0 0] + 0.165}] [expr {[strip_x xmo9 4] - 0.165}] [dev xmi gate_y] 0.23

# cascode row
set y_pdrv 76.5
set y_iin_c 78.5
set y_psi_c 81.5
set y_psm_c 84.5
set y_dummy_c 74.0
foreach name $master_c role $master_role {
    switch $role {
        dummy { tap $name 0 $y_dummy_c; tap $name 1 $y_dummy_c }
        out   { tap $name 0 $y_psm_c; tap $name 1 $y_pdrv }
        in    { tap $name 0 $y_psi_c; tap $name 1 $y_iin_c }
    }
}
hwire m2 [expr {[strip_x xco0 0] - 0.3}] [expr {[strip_x xco9 4] + 0.3}] $y_psm_c 0.4
hwire m2 [expr {[strip_x xci 0] - 0.3}] [expr {[strip_x xci 4] + 0.3}] $y_psi_c 0.4
hwire m2 [expr {[strip_x xci 1] - 0.3}] [expr {[strip_x xci 3] + 0.3}] $y_iin_c 0.4
hwire m1 [expr {[strip_x xco0 0] + 0.165}] [expr {[strip_x xco9 4] - 0.165}] [dev xci gate_y] 0.23
foreach name [list [lindex $master_c 0] [lindex $master_c end]] {
    hwire m2 [expr {[strip_x $name 0] - 0.3}] [expr {[strip_x $name 4] + 0.3}] $y_dummy_c 0.4
}

# dummies: gates, drains and sources all on VDDH through strip 0
foreach mname [list [lindex $master_m 0] [lindex $master_m end]] \
        cname [list [lindex $master_c 0] [lindex $master_c end]] {
    set x0 [strip_x $mname 0]
    gate_bar $mname 0.2
    gate_bar $cname 0.2
    vwire m1 $x0 [expr {[diff_top $cname] - 0.1}] [expr {[diff_bottom $mname] + 0.1}] 0.23
    vwire m1 $x0 [expr {[diff_top $mname] - 0.1}] [lindex $nring 3] 0.23
}

# n-tap strip across the well between the rows, so that no p+ diffusion is
# more than 15 um from a well tap
set y_tap [expr {($row_c + $row_m) / 2.0}]
set tap_x1 [lindex $nring 0]
set tap_x2 [lindex $nring 2]
rect mvnsd $tap_x1 [expr {$y_tap - 0.25}] $tap_x2 [expr {$y_tap + 0.25}]
rect li $tap_x1 [expr {$y_tap - 0.165}] $tap_x2 [expr {$y_tap + 0.165}]
rect mvnsc [expr {$tap_x1 + 0.6}] [expr {$y_tap - 0.085}] [expr {$tap_x2 - 0.6}] [expr {$y_tap + 0.085}]
box [internal [expr {$tap_x1 + 0.7}]] [internal [expr {$y_tap - 0.085}]] \
    [internal [expr {$tap_x2 - 0.7}]] [internal [expr {$y_tap + 0.085}]]
sky130::mcon_draw horz

# psm and psi between the rows, iin from the input cascode to the gates
foreach name {xmo2 xmo7} {
    set x [dev $name x]
    via2 $x $y_psm_m
    via2 $x $y_psm_c
    vwire m3 $x $y_psm_c $y_psm_m 0.4
}
set x_psi [expr {[dev xmi x] - 1.0}]
via2 $x_psi $y_psi_m
via2 $x_psi $y_psi_c
vwire m3 $x_psi $y_psi_c $y_psi_m 0.4
set x_iin [expr {[dev xmi x] + 1.0}]
via2 $x_iin $y_iin_c
stack13 $x_iin [dev xmi gate_y]
vwire m3 $x_iin $y_iin_c [dev xmi gate_y] 0.4

# iin and ibp ports on the west edge
set x_gate_tap [expr {[strip_x xmo0 0] + 0.6}]
via1 $x_gate_tap [dev xmi gate_y]
hwire m2 0 $x_gate_tap [dev xmi gate_y] 0.4
label_port iin m2 0 [expr {[dev xmi gate_y] - 0.2}] 0.6 [expr {[dev xmi gate_y] + 0.2}] 1
via1 $x_gate_tap [dev xci gate_y]
hwire m2 0 $x_gate_tap [dev xci gate_y] 0.4
label_port ibp m2 0 [expr {[dev xci gate_y] - 0.2}] 0.6 [expr {[dev xci gate_y] + 0.2}] 2

# MASTER CASCODE BIAS AND COPIER BIAS PMOS
mos xbp pfet 2 4 1 95.0 $row_m
mos xbn1 pfet $bn1_w $bn1_l $bn1_nf 101.0 $row_m
# xbn2 is wider than xbn1, so it drops until both gate contacts share one row
mos xbn2 pfet $bn2_w $bn2_l $bn2_nf 107.0 [expr {$row_m - ($bn2_w - $bn1_w) / 2.0}]
set ring_top [lindex $nring 3]
# sources go up to the ring on metal2, clear of the gate contacts
foreach {name k} {xbp 1 xbn1 0 xbn2 1} {
    set x [strip_x $name $k]
    via1 $x [strip_y $name]
    via1 $x $ring_top
    vwire m2 $x [strip_y $name] $ring_top 0.3
}
# diodes: drain strip joined to the gate contact
foreach {name k} {xbp 0 xbn1 1} {
    set x [strip_x $name $k]
    rect m1 [expr {$x - 0.115}] [diff_top $name] [expr {$x + 0.115}] [expr {[dev $name gate_y] + 0.115}]
}
gate_bar xbp 0.2 0
gate_bar xbn1 0 0.2
hwire m1 [expr {[dev xbn1 x] - [dev xbn1 l] / 2.0}] [expr {[dev xbn2 x] + [dev xbn2 l] / 2.0 - 0.02}] \
    [dev xbn1 gate_y] 0.23

# ibp: bias diode and cascode gates of the master
set x_ibp 90.5
via1 [dev xbp x] [dev xbp gate_y]
hwire m2 $x_ibp [dev xbp x] [dev xbp gate_y] 0.4
via2 $x_ibp [dev xbp gate_y]
vwire m3 $x_ibp [dev xci gate_y] [dev xbp gate_y] 0.4
set x_ibp_tap [expr {[strip_x xco9 4] - 0.6}]
via1 $x_ibp_tap [dev xci gate_y]
hwire m2 $x_ibp_tap $x_ibp [dev xci gate_y] 0.4
via2 $x_ibp [dev xci gate_y]

# ibn port at the north edge
set x [dev xbn1 x]
via1 $x [dev xbn1 gate_y]
vwire m2 $x [dev xbn1 gate_y] [expr {$ring_top + 1.5}] 0.4
label_port ibn m2 [expr {$x - 0.2}] [expr {$ring_top + 0.9}] [expr {$x + 0.2}] [expr {$ring_top + 1.5}] 3

# HIGH-VOLTAGE CASCODE BIAS DIODE
# Below xbp, between the cascode row and the source enable. Its source reaches
# the n-tap strip on metal2, clear of the gate contact.
mos xbh pfet 6 4 1 95.0 82.0
set x [strip_x xbh 1]
via1 $x [strip_y xbh]
via1 $x $y_tap
vwire m2 $x [strip_y xbh] $y_tap 0.3
set x [strip_x xbh 0]
rect m1 [expr {$x - 0.115}] [diff_top xbh] [expr {$x + 0.115}] [expr {[dev xbh gate_y] + 0.115}]
gate_bar xbh 0.2 0

# MASTER CASCODE BIAS DECOUPLING
# The schematic's w=96 nf=8 is drawn as 20 fingers of 4.8 um under the cascode
# row, because the well has no clear space 12 um high. LVS merges the fingers.
mos xcbp pfet 4.8 4 20 [dev xci x] 69.2
# every strip down to the ring
for {set k 0} {$k <= [dev xcbp nf]} {incr k} {
    strip_down xcbp $k [lindex $nring 1]
}
gate_bar xcbp
# gate up over the east dummy onto the ibp wire to x_ibp
set x [dev [lindex $master_c end] x]
stack13 $x [dev xcbp gate_y]
via2 $x [dev xci gate_y]
vwire m3 $x [dev xcbp gate_y] [dev xci gate_y] 0.4

# SOURCE ENABLE AND PMOS STEERING SWITCHES
mos xsen pfet 10 0.5 8 111.0 $east_n
mos xcap pfet 10 0.5 4 118.0 $east_n
mos xanp pfet 10 0.5 4 124.0 $east_n
set x_psrc 121.0
set x_nsnk 115.5
set y_elec_n 75.5
set y_nsnk_n 79.5
set y_psrc_n 82.5
tap xsen 0 $y_pdrv
tap xsen 1 $y_psrc_n
tap xcap 0 $y_elec_n
tap xcap 1 $y_nsnk_n
tap xanp 0 $y_elec_n
tap xanp 1 $y_psrc_n
hwire m2 [expr {[strip_x xco0 1] - 0.3}] [expr {[strip_x xsen 8] + 0.3}] $y_pdrv 0.4
hwire m2 [expr {[strip_x xsen 1] - 0.3}] [expr {[strip_x xanp 3] + 0.3}] $y_psrc_n 0.4
hwire m2 [expr {$x_nsnk - 0.3}] [expr {[strip_x xcap 3] + 0.3}] $y_nsnk_n 0.4
hwire m2 [expr {[strip_x xcap 0] - 0.3}] $elec_x $y_elec_n 0.4
foreach name {xsen xcap xanp} { gate_bar $name }

# PMOS PARK SWITCH
# Above the source enable, where nsnk comes up on its metal3 riser. vmid
# leaves east on metal2 above every other wire of the well.
mos xpark_p pfet 8 0.5 1 110.5 96.5
set y_nsnk_park 93.5
set y_vmid_n 99.0
tap xpark_p 1 $y_nsnk_park
tap xpark_p 0 $y_vmid_n
hwire m2 [expr {[strip_x xpark_p 1] - 0.3}] [expr {$x_nsnk + 0.3}] $y_nsnk_park 0.4
hwire m2 [expr {[strip_x xpark_p 0] - 0.3}] [expr {$vmid_x + 0.2}] $y_vmid_n 0.4
gate_bar xpark_p

# N-WELL AND ITS GUARD RING
lassign $nring nx1 ny1 nx2 ny2
rect nwell [expr {$nx1 - 0.9}] [expr {$ny1 - 0.9}] [expr {$nx2 + 0.9}] [expr {$ny2 + 0.9}]
guard_ring $nx1 $ny1 $nx2 $ny2 n
vwire m1 $nx1 $ny1 $ny2 0.4
label_port vddh m1 [expr {$nx1 - 0.2}] 80.0 [expr {$nx1 + 0.2}] 81.0 22

# COPIER, ITS CASCODE AND THE HIGH-VOLTAGE CASCODE
mos xcn nfet 10 1 8 60.0 $row_copier
mos xcc nfet 10 1 24 86.0 $row_copier
mos xhv nfet 10 1 24 86.0 $row_cascode
set y_low 7.5
set y_nsc 12.5
set y_ncc 23.0
set y_nsnk 27.8
tap xcn 0 $y_low
tap xcn 1 $y_nsc
tap xcc 0 $y_nsc
tap xcc 1 $y_low
tap xhv 0 $y_ncc
tap xhv 1 $y_nsnk
lassign $pring px1 py1 px2 py2
# The full-scale sink current returns here, so two vias into the ring as on the VDDH strap
hwire m2 $px1 [expr {[strip_x xcn 8] + 0.3}] $y_low 0.4
vwire m2 $px1 [expr {$y_low - 0.65}] [expr {$y_low + 0.2}] 0.4
via1 $px1 $y_low
via1 $px1 [expr {$y_low - 0.45}]
hwire m2 [expr {[strip_x xcn 1] - 0.3}] [expr {[strip_x xcc 24] + 0.3}] $y_nsc 0.4
hwire m2 [expr {[strip_x xcc 1] - 0.3}] [expr {[strip_x xcc 23] + 0.3}] $y_low 0.4
hwire m2 [expr {[strip_x xhv 0] - 0.3}] [expr {[strip_x xhv 24] + 0.3}] $y_ncc 0.4
foreach name {xcn xcc xhv} { gate_bar $name }

# ncc from the copier cascode up to the high-voltage cascode
foreach x {75.0 97.0} {
    via2 $x $y_low
    via2 $x $y_ncc
    vwire m3 $x $y_low $y_ncc 0.4
}

# COPIER CASCODE BIAS NMOS
mos xbn4 nfet $bn4_w $bn4_l $bn4_nf 104.5 $row_copier
mos xbn3 nfet $bn3_w $bn3_l $bn3_nf 108.5 $row_copier
# vcasn: cascode gate bar carried east over both bias gates and the xbn3 drain
set y_vcasn [dev xcc gate_y]
set x_vcasn_end [expr {[strip_x xbn3 1] + 0.115}]
hwire m1 [expr {[strip_x xcc 24] - 0.2}] $x_vcasn_end $y_vcasn 0.23
vwire m1 [strip_x xbn3 1] [strip_y xbn3] $y_vcasn 0.23
# xbn3 is a diode, so its gate contact joins the drain strip beside it
gate_bar xbn3 0 0.2
gate_bar xbn4
vwire m1 [dev xbn3 x] [dev xbn3 gate_y] $y_vcasn 0.23
vwire m1 [dev xbn4 x] [dev xbn4 gate_y] $y_vcasn 0.23
# nbx between the two
hwire m1 [strip_x xbn4 1] [strip_x xbn3 0] [strip_y xbn4] 0.23
strip_down xbn4 0 $py1
# vcasn riser to the PMOS bias branch
# Its foot steps across on metal2 onto the xbn4 gate wire, because a via1 beside that wire
# breaks metal1 spacing.
set x_vcasn [strip_x xbn2 0]
via1 [dev xbn4 x] $y_vcasn
hwire m2 [expr {[dev xbn4 x] - 0.2}] [expr {$x_vcasn + 0.2}] $y_vcasn 0.4
via2 $x_vcasn $y_vcasn
via1 $x_vcasn [strip_y xbn2]
via2 $x_vcasn [strip_y xbn2]
vwire m3 $x_vcasn $y_vcasn [strip_y xbn2] 0.4

# HIGH-VOLTAGE CASCODE BIAS SINK
# A copy of the replica stack east of it, on the same vcasn bar.
mos xbh4 nfet $bn4_w $bn4_l $bn4_nf 112.5 $row_copier
mos xbh3 nfet $bn3_w $bn3_l $bn3_nf 116.5 $row_copier
hwire m1 $x_vcasn_end [expr {[dev xbh3 x] + 0.115}] $y_vcasn 0.23
gate_bar xbh3
gate_bar xbh4
vwire m1 [dev xbh3 x] [dev xbh3 gate_y] $y_vcasn 0.23
vwire m1 [dev xbh4 x] [dev xbh4 gate_y] $y_vcasn 0.23
# nbh between the two
hwire m1 [strip_x xbh4 1] [strip_x xbh3 0] [strip_y xbh4] 0.23
strip_down xbh4 0 $py1

# vhv west between the two cascode rows, then up past the high-voltage cascode
# gate to the diode
set y_vhv 19.0
set x [strip_x xbh3 1]
set y [expr {[diff_top xbh3] - 0.4}]
via1 $x $y
vwire m2 $x $y $y_vhv 0.4
hwire m2 $x_ibp $x $y_vhv 0.4
via2 $x_ibp $y_vhv
stack13 $x_ibp [dev xhv gate_y]
via1 [dev xbh x] [dev xbh gate_y]
hwire m2 $x_ibp [dev xbh x] [dev xbh gate_y] 0.4
via2 $x_ibp [dev xbh gate_y]
vwire m3 $x_ibp $y_vhv [dev xbh gate_y] 0.4

# COPY SWITCH AND NMOS STEERING SWITCHES
mos xscp nfet 5 0.5 2 112.5 $east_p
mos xcan nfet 10 0.5 2 118.0 $east_p
mos xann nfet 10 0.5 2 124.0 $east_p
set y_elec_p 22.2
set y_psrc_p 25.0
tap xscp 0 $y_nsnk
tap xscp 1 $y_psrc_p
tap xcan 0 $y_elec_p
tap xcan 1 $y_nsnk
tap xann 0 $y_elec_p
tap xann 1 $y_psrc_p
hwire m2 [expr {[strip_x xhv 1] - 0.3}] [expr {[strip_x xcan 1] + 0.3}] $y_nsnk 0.4
hwire m2 [expr {[strip_x xscp 1] - 0.3}] [expr {[strip_x xann 1] + 0.3}] $y_psrc_p 0.4
hwire m2 [expr {[strip_x xcan 0] - 0.3}] $elec_x $y_elec_p 0.4
foreach name {xscp xcan xann} { gate_bar $name }

# NMOS PARK SWITCH
# Between the high-voltage cascode and the copy switch, above the nsnk line.
# vmid runs east above the steering gates, clear of their gate contacts.
mos xpark_n nfet 4 0.5 1 104.0 31.0
set y_vmid_p 32.3
tap xpark_n 0 $y_vmid_p
strip_down xpark_n 1 [expr {$y_nsnk - 0.2}]
via1 [strip_x xpark_n 1] $y_nsnk
hwire m2 [expr {[strip_x xpark_n 0] - 0.3}] [expr {$vmid_x + 0.2}] $y_vmid_p 0.4
gate_bar xpark_n

# psrc, nsnk and elec risers between the two regions
foreach {x y1 y2} [list $x_psrc $y_psrc_p $y_psrc_n  $x_nsnk $y_nsnk $y_nsnk_n  $elec_x $y_elec_p $y_elec_n] {
    via2 $x $y1
    via2 $x $y2
    vwire m3 $x $y1 $y2 0.4
}
label_port psrc m3 [expr {$x_psrc - 0.2}] 45.0 [expr {$x_psrc + 0.2}] 46.0 4
label_port nsnk m3 [expr {$x_nsnk - 0.2}] 45.0 [expr {$x_nsnk + 0.2}] 46.0 5
label_port elec m3 [expr {$elec_x - 0.2}] 45.0 [expr {$elec_x + 0.2}] 46.0 6

# nsnk on up to the PMOS park switch, and vmid outside the electrode riser
via2 $x_nsnk $y_nsnk_park
vwire m3 $x_nsnk $y_nsnk_n $y_nsnk_park 0.4
via2 $vmid_x $y_vmid_p
via2 $vmid_x $y_vmid_n
vwire m3 $vmid_x $y_vmid_p $y_vmid_n 0.4
label_port vmid m3 [expr {$vmid_x - 0.2}] 45.0 [expr {$vmid_x + 0.2}] 46.0 21

# HELD GATE SWITCHES
# The reset, the half-size dummy and the track switch sit in one row above the
# copier. Their ng strips go down to one bar, and ncc reaches only the track
# switch, from the east. The reset is 4 um long against its off current, so its
# drain strip lands beside the copier gate riser.
mos xrs nfet 0.42 4 1 56.0 $switch_y
mos xtd nfet 0.42 0.5 1 59.5 $switch_y
mos xtk nfet 0.84 0.5 1 63.0 $switch_y
set y_ng 18.5
foreach {name k} {xrs 1 xtd 0 xtd 1 xtk 0} { strip_down $name $k [expr {$y_ng - 0.2}] }
hwire m1 [expr {[strip_x xrs 1] - 0.115}] [expr {[strip_x xtk 0] + 0.115}] $y_ng 0.4
vwire m1 58.0 [dev xcn gate_y] $y_ng 0.23
# reset source to the ring
strip_down xrs 0 20.3
hwire m1 $px1 [expr {[strip_x xrs 0] + 0.115}] 20.45 0.3
# ncc into the track switch
via1 [strip_x xtk 1] $y_ncc
hwire m2 [strip_x xtk 1] [expr {[strip_x xhv 0] + 0.3}] $y_ncc 0.4

# SUBSTRATE GUARD RING
guard_ring $px1 $py1 $px2 $py2 p

# CONTROL CHANNEL
# Each line runs east on metal2 and turns onto metal3 over its switch gate.
# The held-gate switches take their gate through a short metal1 stub, so that
# the metal3 drop stops above the switch row.
set port_index 7
foreach {name y device x_drop} $channel {
    hwire m2 0 [expr {$x_drop + 0.2}] $y 0.4
    via2 $x_drop $y
    set y_gate [dev $device gate_y]
    if {$device in {xtk xtd xrs}} {
        set y_via [expr {$y_gate + 1.0}]
        vwire m1 $x_drop $y_gate [expr {$y_via + 0.13}] 0.26
    } else {
        set y_via $y_gate
    }
    stack13 $x_drop $y_via
    vwire m3 $x_drop $y $y_via 0.4
    lappend channel_y $name $y
}
set port_order {source_enable source_enable_b copy copy_b track track_b
    sink_reset sink_reset_b cathodic cathodic_b anodic anodic_b park park_b}
# ports that no device uses are short labelled stubs
set spare_y 63.0
foreach name $port_order {
    if {[dict exists $channel_y $name]} {
        set y [dict get $channel_y $name]
    } else {
        set y $spare_y
        hwire m2 0 1.0 $y 0.4
        set spare_y [expr {$spare_y + 1.0}]
    }
    label_port $name m2 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}] $port_index
    incr port_index
}

# HOLD CAPACITOR
# Four 20 x 20 um units. The west column is mirrored so that every bottom-plate
# contact faces outwards and the top plates meet in the middle on metal4.
set mim_params {w 20 l 20}
set mim_x {14.0 37.5}
set mim_y {13.0 35.0}
set unit 0
foreach y $mim_y {
    foreach x $mim_x orient {h 0} {
        place xch$unit sky130_fd_pr__cap_mim_m3_1 $mim_params $x $y $orient
        incr unit
    }
}
# shared bottom plate
rect m3 3.07 2.8 48.43 45.2
# top plates joined on metal4
rect m4 20.0 10.0 31.0 16.0
rect m4 20.0 32.0 31.0 38.0
rect m4 10.0 20.0 16.0 28.0
rect m4 35.0 20.0 41.0 28.0

# ng leaves the capacitor east on metal4 between the two unit rows, where
# the bottom-plate contacts leave a gap, and drops to the switch bar
set y_ngc 24.0
rect m4 40.0 [expr {$y_ngc - 0.35}] 51.0 [expr {$y_ngc + 0.35}]
via3 50.6 $y_ngc
rect m3 50.3 [expr {$y_ngc - 0.3}] 50.9 [expr {$y_ngc + 0.3}]
via2 50.6 $y_ngc
vwire m2 50.6 $y_ng $y_ngc 0.4
hwire m2 50.4 [expr {[strip_x xrs 1] + 0.3}] $y_ng 0.4
via1 [expr {[strip_x xrs 1] + 0.2}] $y_ng

# VSS on metal4 round the top plate, and the metal5 lid
rect m4 2.2 0.6 3.95 47.4
rect m4 2.2 0.6 49.5 2.6
rect m4 2.2 45.4 49.5 47.4
rect m4 47.5 0.6 49.5 [expr {$y_ngc - 1.5}]
rect m4 47.5 [expr {$y_ngc + 1.5}] 49.5 47.4
rect m4 47.5 [expr {$y_ngc - 2.5}] 52.0 [expr {$y_ngc - 1.5}]
rect m4 47.5 [expr {$y_ngc + 1.5}] 52.0 [expr {$y_ngc + 2.5}]
rect m5 1.5 0.3 52.5 47.7
foreach {x y} {3.1 6 3.1 24 3.1 42 48.5 6 48.5 33 48.5 42 15 1.6 36 1.6 15 46.4 36 46.4} {
    via4 $x $y
}
# metal2 beside ng on its way to the switches
foreach y [list [expr {$y_ng - 1.3}] [expr {$y_ng + 1.3}]] {
    hwire m2 51.2 [expr {[strip_x xrs 1] - 0.5}] $y 0.4
    via1 $px1 $y
}
# bottom plate to the substrate ring
hwire m3 48.0 $px1 30.0 1.0
stack13 $px1 30.0
label_port vss m1 [expr {$px1 - 0.2}] 8.5 [expr {$px1 + 0.2}] 9.5 23

} message]
if {$status} { fail $message }

# WRITE
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
