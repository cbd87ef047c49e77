Layout
======

Every analog block is drawn by a short Magic Tcl script in layout/ on the kit's device generators, with every wire
drawn explicitly, and `make layout` writes the GDS into build/layout. The channel script loads the blocks' GDS,
places them with the kit's sky130_fd_sc_hd buffers, and draws the top-level wiring. Each block and the channel have
their own configuration of kind analog (signoff/BLOCK.toml), which checks DRC in Magic's full rules and the kit's
KLayout deck, matches the layout to its schematic in netgen and simulates the capacitance-only extraction. The
channel's LVS schematic is build/cells/channel.spice, made by layout/channel_schematic.py from cells/channel.spice
without its estimated wire loads.

The KLayout deck that signoff runs has no rule for the space from HVI to 1.8 V diffusion or tap (diff/tap.23,
0.18 um), and Magic's rules apply it between diffusions only, so CI does not check it where a tap is on either
side. A KLayout region check run outside the project on the GDS of this release found no such space under
0.18 um: the least are 0.205 um in the level shifter and 0.215 um in the divider, between its 1.8 V tap ring and
the HVI of its g5v0d10v5 ring.

Floor plan
----------

The channel is 283.0 um wide and 170.6 um high, 48,285 um2 against the 50,000 um2 target, and fits the 400 um
electrode pitch with 117 um to spare. ELEC, TBUS and VMID leave on the south edge, and the 24 1.8 V controls of the
sequencer, VDD, IREF and VDDH enter on the north edge. Places are the lower-left corners in channel coordinates.

.. list-table::
   :header-rows: 1

   * - Block
     - Place (um)
     - Orientation
     - Size (um)
     - Area (um2)
   * - output_stage
     - west, 0 to 111.2 across, 26.5 to 156.7 up
     - turned 90 degrees clockwise, control edge north, electrode edge south
     - 111.2 x 130.2
     - 14,478
   * - recovery_ota
     - south-west corner
     - turned like the output stage
     - 46.9 x 24.4
     - 1,143
   * - tgate, recovery switch
     - (52, 2), beside the OTA and the ELEC riser
     - as drawn
     - 12.2 x 14.4
     - 176
   * - tgate, anodic and cathodic bus
     - (66, 2) and (80, 2), under the stage's psrc and nsnk risers
     - as drawn
     - 12.2 x 14.4 each
     - 176 each
   * - divider
     - (123, 0)
     - as drawn, outputs west
     - 131.5 x 98.0
     - 12,887
   * - level_shifter, ten
     - 123 + 16 k across, 111 up
     - flipped north to south, outputs down
     - 16.0 x 24.4 each
     - 390 each
   * - buffers, taps and fill
     - one row along the north edge from x 123.4
     - as drawn
     - 2.72 high
     -

The output stage's control edge faces north, so its eleven VDDH control lines run west on their own metal2 tracks
above it and drop into its ports. Every 1.8 V wire lies east of x = 123, so none runs near the held gate's
capacitor and lid in the stage's north-west corner, and no top-level wire crosses the keep-out. The buffer row
sits on the north edge, so that the long wires into the divider and the shifters hang on buffer outputs, whose
drains tie them to diffusion before the upper metals are made. VDDH and VSS reach the blocks on 1.5 um metal4
spines in the gap between the output stage and the divider.

Blocks
------

- Divider. The ten reference units and the ten ladder-copy units share one diffusion of 8/4 units with a dummy
  at each end, in pairs R C C R R C C R R C (shared drains do not allow an exact common centroid with five pairs
  a side, so the two centroids lie 1.7 um apart). The R-2R ladder is four rows of 8/1 units at one 2.0 um pitch
  with dummies at both ends of every row, the series units at their trimmed widths (8.045 to 8.27 um, DR26). The
  top row interleaves the bit-7 leg with the bit-6 leg and both series chains, so the MSB leg's centroid lies
  within 0.2 um of the others in that row; a vertical gradient is only cancelled within the row. The trim DAC sits
  in the top band under its inputs. The g5v0d10v5 cascodes and the VDDH replica have their own guard rings, apart
  from the 1.8 V devices, and the two terminal capacitors lie over the ladder array.
- Level shifter. The 1.8 V inverter has its own tap ring, the latch, output and sense NMOS share one substrate
  ring, and the VDDH PMOS (with the two 0.42/20 sense loads turned upright) share one n-well. The rails run across
  the cell, so ten cells abut into one row.
- Test gate. The 20/0.5 NMOS and 40/0.5 PMOS use the 10 um fingers of the output stage's steering switches.

Coupling onto the held gate
---------------------------

The whole channel's extraction (signoff/channel.toml, CI run of commit e6edd0c) puts these wiring capacitors on the
copier gate ng, besides
the hold capacitor and its VSS shield: 4.97 fF to the copier's own drain nsc, 0.099 fF to its cascode drain ncc,
and 0.062, 0.044 and 0.034 fF to sink_reset_h, track_hb and track_h, the controls of the switches that sit on ng.
No other control line, and none of pdrv, psrc, nsnk or ELEC, couples onto it. The 0.14 fF of the three controls
is well inside the 1 fF that moves the current about 3.5% at code 5.

Antenna check
-------------

signoff checks no antennas, so `make antenna` runs Magic's own check (layout/antenna.tcl) on every built GDS,
flattened, with the antenna rules of the kit's Magic technology (partial model, metal sidewall ratio 400 on metal1
to metal5, via ratios 3 to 6), and fails on any violation. It is part of `make test`, and tests/test_antenna.py
checks that it refuses a gate on a 1 mm metal1 wire. What it found while the blocks were drawn:

- The divider's recovery_enable lane ran 73 um up metal3 to the tail switch, whose 1/0.15 gate gave a metal3 ratio
  of 851. The lane now hops over metal4 just above the gate's stub.
- The channel's first floor plan had its buffer row at the south of the shifters, and 23 buffer inputs hung on
  61 um metal4 wires from the pins (ratio 655). The row moved to the north edge, so those wires hang on the
  buffers' outputs.

In the CI run of commit e6edd0c, `make antenna` printed antenna_violations = 0 for the output stage, the recovery
OTA, the divider, the level shifter, the test gate and the channel.

Current density
---------------

signoff checks no current density either. The limits are the kit's, from the technology LEF of the
sky130_fd_sc_hd library (nominal corner, the routing and cut layer sections, average DC current at a junction
temperature of 90 C): 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, 10.17 mA/um on metal5,
and per cut 0.36 mA (mcon), 0.29 mA (via), 0.48 mA (via2 and via3) and 2.49 mA (via4). The LEF gives no figure
for li1 or licon, which carry only the share of one finger here.

The full-scale path carries 254 uA from the source or into the sink, and the VDDH strap and the sink return also
carry the master's 25.5 uA, so 0.28 mA at most. At the longest legal duty (duration and gap 511 cycles, fired
again from the first IDLE cycle) the master conducts from WAKE to the end of HOLD, in GAP and in ANODIC, 67% of
the time, and each steering path 49%. We sized every wire for 0.28 mA with no credit for duty:

.. list-table::
   :header-rows: 1

   * - Net
     - Narrowest drawn wire
     - Needed at 0.28 mA
     - Cuts at each layer change
   * - VDDH strap of the master row
     - metal2, 1.0 um
     - 0.10 um
     - two via1 into the ring (one via1 carries 0.29 mA, so the single via first drawn was doubled)
   * - pdrv, psrc, nsnk, ELEC inside the output stage
     - metal2 0.4 um, metal3 risers 0.4 um
     - 0.10 um, 0.04 um
     - via1 on every strip of each device, one via2 at each riser end (0.48 mA)
   * - Sink return to the substrate ring
     - metal2, 0.4 um
     - 0.10 um
     - two via1 (doubled for the same reason)
   * - ELEC, TBUS, psrc, nsnk and VMID in the channel
     - metal2 to metal4, 1.5 um
     - 0.10 um
     - at least two cuts
   * - VDDH and VSS spines and links in the channel
     - metal3 and metal4, 1.5 um
     - 0.04 um
     - at least two cuts
   * - Test gate a and b
     - metal2 and metal3, 0.4 um
     - 0.10 um
     - one via2 (0.48 mA), via1 on every strip

The narrowest wire has four times the width it needs, and no cut carries more than 58% of its rating with no duty
credit (a lone via2 at a riser end), or 38% at the longest legal duty. The widths and cut counts were read from the
layout scripts at commit 3cc9bc5, not measured by a tool. The test gates' wiring at their present places and the
recovery switch, which carries at most 0.35 uA, were not read again.
