# lna_amp

`lna_amp` holds every transistor and capacitor of the amplifier. The spirals L1 (vdd to x) and L2 (rf_out to vss), the package parts Lg and Ls and the bias cell are outside it. Its sizes come from `lit::size` (see [sizing.md](sizing.md)), written to `build/size/lna.tcl`, which both the layout (`layout/lna_amp.tcl`) and `lit::netlist` read. The committed `schematic/lna_amp.spice` is that netlist, and sign-off checks that it equals the one just built.

| Pin | Function |
|---|---|
| rf_in | RF input after Lg, bottom plate of Cb |
| rf_src | source of M1, to Ls |
| rf_out | drain of M2, to L2 and the mixer |
| x | interstage node, to L1 |
| vg1 | filtered gate bias of M1 from lna_bias, through R_G |
| vbn | gate of Mcap, a mirror of the bias cell's reference |
| vctl | gain control, vdd is the maximum-gain end |
| vdd, vss | supply and substrate |

## Devices

The table below is written from the sizing by `doc/tables.tcl` (`make doc`), and `tests/amp.test` fails when it differs from one written from the current sizer. MIM values are at the typical corner of the kit's area model.

<!-- device table: written by doc/tables.tcl from the sizing (make doc); do not edit -->
| Part | Device | Size | Role |
|---|---|---|---|
| M1 | nfet_01v8 | 38 x 4 / 0.15 um | input device, poly and met1 gate bars at both ends of every finger |
| M1c | nfet_01v8 | 38 x 4 / 0.15 um | cascode, gate on vdd, stacked on M1 with shared drain straps |
| M2 | pfet_01v8_lvt | 60 x 4 / 0.35 um | common gate, n-well and guard ring on vdd |
| M2r | pfet_01v8_lvt | 6 x 4 / 0.35 um | diode replica of M2 (K = 10) |
| Mctl | nfet_01v8 | 8 x 4 / 0.15 um | gain-control device, gate on vctl |
| Mcap | nfet_01v8 | 8 x 4 / 0.5 um | caps the replica current at a copy of the bias cell's reference |
| Cb | cap_mim_m3_1 | 23.17 um square, 1.09 pF | DC block |
| Cex | cap_mim_m3_1 | 9.2 um square, 0.175 pF | gate-source capacitor |
| C1 | cap_mim_m3_1 | 10.36 um square, 0.221 pF | interstage tank, x to vdd |
| C2 | cap_mim_m3_1 | 6.7 um square, 0.0938 pF | output tank, rf_out to vss |
| Cg2 | cap_mim_m3_1 | 29.85 um square, 1.8 pF | RF ground at the gate of M2 |
| Cd | cap_mim_m3_1 | 15.66 um square, 0.5 pF | vdd to vss decoupling inside the cell |
| R_G | res_xhigh_po_0p35 | 0.35 x 3.5 um, 10 squares | gate choke |
<!-- end of the device table -->

Every MOSFET sits in its own guard ring and has an even finger count, so that both ends are sources. The two PMOS devices are the low-threshold flavour because a pfet_01v8 replica leaves Mcap out of saturation at ss, -40 C and 1.14 V, and their minimum length is 0.35 um.

## Operating point

`make op` runs `benches/run_op.tcl` (and then the AC comparison of [sizing.md](sizing.md)), which fills `benches/lna_amp_op.sp` for each corner of the specification and runs ngspice once per corner. The ideal references stand in for the bias cell and are scaled by the spread of lna_bias's table that the specification names, vctl is at vdd, and the tanks are the sizer's spirals as the `inductor` subcircuit of `models/inductor.spice` (see [spirals.md](spirals.md)). These figures are from that run on the committed sizing (`make op`).

| Corner | idd | M1 | M2 | replica | v(x) | v(d1) | v(vg2) | v(nc) | M1 margin | Mcap margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.72 mA | 1.96 mA | 1.54 mA | 0.147 mA | 1.171 V | 0.369 V | 0.607 V | 0.394 V | 0.267 V | 0.267 V |
| ss | 4.19 mA | 2.38 mA | 1.54 mA | 0.174 mA | 1.095 V | 0.285 V | 0.502 V | 0.327 V | 0.152 V | 0.163 V |
| ff | 3.15 mA | 1.53 mA | 1.45 mA | 0.114 mA | 1.245 V | 0.462 V | 0.704 V | 0.468 V | 0.399 V | 0.379 V |
| sf | 3.61 mA | 1.90 mA | 1.48 mA | 0.150 mA | 1.172 V | 0.402 V | 0.482 V | 0.406 V | 0.302 V | 0.279 V |
| fs | 3.85 mA | 2.02 mA | 1.62 mA | 0.144 mA | 1.170 V | 0.335 V | 0.730 V | 0.372 V | 0.232 V | 0.247 V |
| ss_cold | 2.26 mA | 1.21 mA | 0.92 mA | 0.086 mA | 1.124 V | 0.282 V | 0.433 V | 0.297 V | 0.207 V | 0.214 V |
| ff_hot | 5.55 mA | 2.96 mA | 2.26 mA | 0.222 mA | 1.099 V | 0.343 V | 0.624 V | 0.375 V | 0.212 V | 0.200 V |
| ss_reslow | 5.45 mA | 3.07 mA | 2.04 mA | 0.223 mA | 1.099 V | 0.265 V | 0.457 V | 0.309 V | 0.118 V | 0.128 V |
| ff_reshigh | 2.33 mA | 1.11 mA | 1.09 mA | 0.084 mA | 1.244 V | 0.477 V | 0.739 V | 0.484 V | 0.421 V | 0.405 V |

A margin is VDS minus the model's VDSAT. At tt, M1 draws 1.961 mA against the sizer's 1.929 mA (+1.7 %) and M2 1.544 mA against 1.543 mA (+0.1 %). `benches/run_op.tcl` fails when either is more than 10 % off, when idd passes 6.0 mA at any corner, or when a margin of M1, M1c or Mcap is not positive. The supply current peaks at 5.55 mA at the hot, fast, low-resistor crossing, before mismatch. M1's drain sits at 0.265 to 0.477 V at every corner, held by the cascode.

## Layout

`layout/lna_amp.tcl` draws the cell in Magic from the sizing, through `layout/run.tcl`. The signal runs from the west edge to the east edge, and each spiral is to sit against the edge that holds its two pins, L1 to the north and L2 to the east. With the default sizing (`build/size/lna.tcl`) the cell is 106.3 by 65.3 um (GDS bounding box of `make layout` on the committed sizing).

The west column holds Cex on the bottom edge, Cb above it and R_G on top. The g1 spine runs down the east side of Cb and Cex and along the bottom of M1, so that M1's gate connectors at both ends of the device are fed by met4. M1c sits on M1 and shares its drain straps. M2 is folded into two rows of nf / 2 fingers each, east of M1c and of C1 (which stands over M1c and reaches past it where M1 is narrow), and LVS merges the two rows into the schematic's single M2. M2's drain stripes carry met1 on their middle 30 % only, with a via1 and via2 column there and a 0.3 um met3 strap out to a met3 drain bus, and its source stripes carry met1 on their middle 30 % too. Met1 and met2 straps on every stripe had coupled x to rf_out by 0.79 fF per pair of 4 um stripes (47 fF across the 240 um M2); with the partial met1 and the met3 drains it is 27 fF (`make allowance`), which raises the floor that this coupling sets under the gain-control range. The lower row lies level with M1c. The upper row sits on the lower row's source bus, so that one wide bus carries node x from M1c's drains and M2's sources. Over M1c that bus is widened into a met3 and met4 plate, C1 stands on the plate, and a 2.5 um met4 riser takes x to the north edge. Cg2 lies over M2. Via4 columns at both ends of its top plate join a met5 strap that comes down on the gate connectors at both ends of both rows. The two met3 drain buses are joined in met3 east of M2 and leave in met5 for the east edge, and C2 hangs under that lead. The replica column (Mcap, Mctl on Mcap's drain bus, M2r above) is on the east side, with the decoupling MIM Cd over it. The vdd rail runs along the north edge in met3 and the vss rail along the south edge.

| Pin | Edge | Layer | Goes to |
|---|---|---|---|
| x | north | met4 | L1 |
| vdd | north | met3 | L1 and the supply |
| rf_out | east | met5 | L2 and the mixer |
| vss | east | met3 | L2 and ground |
| rf_in | west | met3 | Lg |
| rf_src | west | met3 | Ls |
| vg1 | west | met2 | lna_bias |
| vctl, vbn | inside, on the gates of Mctl and Mcap | met2 | gain control and lna_bias |

Every change of layer on a signal or supply path is a via array. The only single cuts left are the via1 stubs on the guard rings, which carry no current.

### Current density

The generator reads the DC limit of every metal and via from the kit's three tech LEFs (`sky130_fd_sc_hd__nom.tlef`, `__min.tlef` and `__max.tlef`) and keeps the least. The limits hold at Tj = 90 C, which is above the specification's 85 C. It takes each branch's worst-corner current from the sizing's predictions and adds the sizer's mismatch allowance (5 %) to i1 and i2. The predicted idd already holds that allowance. Node x carries i1 + i2 into L1's pin, rf_out carries i2 to L2's pin, rf_src carries i1, and both rails are sized for idd. The rails, the buses and the lead to rf_out take their widths and cut counts from these currents. Every element on a DC path is then checked, and a drawing under a limit is refused with one message, for example `net x: the M1c drain and M2 source bus via2 arrays (via2 array of 40 cuts) carries 5.470 mA, over its limit of 2.000 mA (0.05 mA per cut)`. `TECH_LEFS` names other tech LEFs for the check, and `tests/amp_layout.test` uses it to test the refusal.

The contact stripes of M2 carry their current in li1 from the ends of each stripe to its met1 share. The kit's tech LEFs give li1 no current limit, so that stretch is not checked; each of M2's stripes carries 0.083 mA at ff_hot with the allowance (`make layout` on the committed sizing).

The generator lists every checked element in Magic's log. These rows are from drawing the default sizing with `BUILD=DIR CELL=lna_amp magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/run.tcl`, where the worst corner is ff_hot (i1 = 3.108 mA and i2 = 2.486 mA with the allowance, idd = 6.0 mA; `make layout` on the committed sizing).

| Net | Element | Current | Limit | Margin |
|---|---|---|---|---|
| x | M1c drain and M2 source bus, met3 1.0 um | 5.62 mA | 6.80 mA | 1.21 |
| x | the same bus, via2 arrays of 44 cuts | 5.62 mA | 21.1 mA | 3.76 |
| x | plate, via3 array of 144 cuts | 5.62 mA | 69.1 mA | 12.3 |
| x | riser to the pin, met4 2.5 um | 5.62 mA | 17.0 mA | 3.03 |
| x | M1c drain strap, met2 0.26 um | 0.164 mA | 0.728 mA | 4.43 |
| rf_out | drain bus of one row, met3 1.0 um | 1.25 mA | 6.80 mA | 5.45 |
| rf_out | M2 drain strap: met3 0.3 um, via2 and via1 columns of 3 cuts, 4 mcon cuts | 0.083 mA | 0.870 mA (via1) | 10.5 |
| rf_out | lead, via4 array of 2 cuts | 2.50 mA | 4.98 mA | 1.99 |
| rf_src | M1 source bus, via2 arrays of 20 cuts | 3.12 mA | 9.60 mA | 3.07 |
| rf_src | M1 source bus, met3 1.0 um | 3.12 mA | 6.80 mA | 2.18 |
| vdd | north rail, met3 2.0 um | 6.00 mA | 13.6 mA | 2.27 |
| vss | south rail, met3 1.6 um | 6.00 mA | 10.9 mA | 1.81 |

A larger sizing gets wider buses and rails. The case with a 14 mA budget, for instance, draws 2.06 um rails and a 1.97 um x bus, each at its limit (`make cases` on the committed sizer).

### Decoupling

The cell holds a vdd to vss MIM, Cd, of 0.5 pF at the typical corner of the kit's area model (15.66 um square), a choice of the sizer (`cd` among its choices) that the sizing file and the schematic carry like every other device. Its top plate is on vss and its bottom plate on vdd. It sits over the replica column under the vdd rail, and the cell grows east and north where a sizing leaves it too little room there. At 2.44 GHz its 130 ohm ties the vdd returns of C1 and Cg2 to the vss returns of C2 and L2 inside the cell only in part; the supply decoupling of lna is still to be designed with that cell.

### Sign-off

Each sizing was drawn into its own folder and judged with `signoff run signoff/lna.toml --only drc,lvs,pex -D build=DIR` (`make signoff` for the default and `make cases` for the specifications of `tests/cases`, on the committed sizer); the resistors are those of `signoff extract signoff/lna.toml lna_amp -D build=DIR`.

| Specification | DRC | LVS | Area | Wiring capacitance | Resistors |
|---|---|---|---|---|---|
| default | pass | pass | 7063 um^2 | 604 fF | 5423 |
| spec_current14 | pass | pass | 11146 um^2 | 939 fF | 10918 |
| spec_current4 | pass | pass | 7347 um^2 | 546 fF | 4337 |
| spec_load600 | pass | pass | 8309 um^2 | 695 fF | 6387 |
| spec_pad0 | pass | pass | 9558 um^2 | 839 fF | 9672 |

## After extraction

Sign-off extracts lna_amp with the resistance of its wiring, and `signoff extract signoff/lna.toml lna_amp` writes that netlist to `build/extracted/lna_amp.spice`. It is flat and keeps the schematic's port order. `benches/run_extracted.tcl [CORNER ...]` (tt, ss and ff by default) runs the AC and noise deck of `make op` on that netlist and on the schematic, and prints both beside the sizer's prediction at each corner, with the differences in dB, or in % for f0. It refuses an extraction that is missing, or older than the layout or the schematic, because an old extraction can be of a different circuit. The extraction must therefore be made again after `make size` as well as after a layout change.

The goals for the RF layout are:

| Goal | Bound at the worst corner |
|---|---|
| NF max over 2.40 to 2.48 GHz, extraction less schematic | 0.3 dB |
| gain at 2.44 GHz, schematic less extraction | 1 dB |
| f0 of the extraction against the prediction, on either side | 1 % |

The script prints a verdict for each goal but fails only when a netlist cannot be read or a run fails. The RF layout measured below misses all three, and the misses stay on the pending list.

The figures below are from `make extracted` (a fresh `signoff extract`, then `tclsh benches/run_extracted.tcl tt ss ff`) on the committed sizing and the layout described above, with its partial-met1 M2 and Cd.

| Corner | f0 schematic / extraction / model | gain schematic / extraction | NF max schematic / extraction | S11 at 2.40 and 2.48 GHz, extraction | S11 worst over the band, extraction |
|---|---|---|---|---|---|
| tt | 2.462 / 2.349 / 2.454 GHz | 29.5 / 27.6 dB | 2.06 / 2.84 dB | -14.1, -12.5 dB | -12.51 dB at 2.480 GHz |
| ss | 2.385 / 2.283 / 2.372 GHz | 27.0 / 24.5 dB | 2.75 / 3.78 dB | -13.5, -11.4 dB | -11.35 dB at 2.480 GHz |
| ff | 2.542 / 2.423 / 2.544 GHz | 31.4 / 30.7 dB | 1.41 / 1.94 dB | -13.0, -12.8 dB | -12.84 dB at 2.480 GHz |

The deck takes S11 at both band edges and at every point of its sweep between them, 25 points at the default band (23 sweep points 3.5 MHz apart), and the script refuses a run with fewer than 9; `tests/op.test` holds the worst to a second sweep over the band alone (401 points) within 0.05 dB. On the extraction the worst point lies at the upper edge at every corner, because the band sits above the tanks' peak.

The extraction puts the band centre 4.3 to 4.7 % under the schematic's and 3.8 to 4.8 % under the prediction (7.3 to 7.5 % and 7.8 to 8.7 % before the schematic and the tables carried the junctions and overlaps as drawn), so the band sits above the peak of the tanks, and at 2.44 GHz the gain is 0.7 to 2.5 dB lower than on the schematic and the NF 0.5 to 1.0 dB higher. What is left is the layout's own wiring and coupling, which the committed sizing is made without (the layout allowance, about 72 fF at x, 32 fF at rf_out and 27 fF across M2). All three goals are missed, and the misses stay on the pending list. S11 over the band holds -10 dB at every corner on the extraction, at worst -11.35 dB at ss at 2.48 GHz.

### Where the layout's noise comes from

`make extracted` also runs `.noise` at the band centre on the schematic and on the extraction at ss (`tclsh benches/run_extracted.tcl -noise CORNERS` for others) and groups the output noise of each as shares of F - 1 (`lit::noise::breakdown`, in `build/extbench/noise.md`): each transistor of the extraction goes to its device of the schematic by its model, gate net and diffusion nets (`lit::noise::extraction_groups`), M2r, Mctl and Mcap together, and each wire resistor of the extraction to its net. R_G is a linear resistor of the kit device's value in both runs, because ngspice gives the kit's body no noise. The sum of the groups is held to the analysis's own NF within 0.01 dB. On the committed sizing and drawing at ss:

| ss | schematic | extraction | extraction - schematic |
|---|---|---|---|
| Lg loss | 0.1212 | 0.1212 | +0.0000 |
| Ls loss | 0.0123 | 0.0093 | -0.0029 |
| R_G | 0.0164 | 0.0170 | +0.0006 |
| M1 | 0.4239 | 0.6181 | +0.1942 |
| M1c | 0.0613 | 0.1011 | +0.0398 |
| replica and control | 0.0020 | 0.0022 | +0.0001 |
| interstage tank | 0.0922 | 0.1221 | +0.0299 |
| M2 | 0.0397 | 0.0628 | +0.0231 |
| output tank | 0.0920 | 0.1304 | +0.0383 |
| bias references | 0.0003 | 0.0002 | -0.0000 |
| wires of g1 (rf_in to M1's gate; rf_in's own 0.0003) | 0 | 0.0553 | +0.0553 |
| wires of rf_src (M1's source to the pin) | 0 | 0.0145 | +0.0145 |
| wires of x | 0 | 0.0089 | +0.0089 |
| wires of vg2 | 0 | 0.0021 | +0.0021 |
| wires of vdd | 0 | 0.0230 | +0.0230 |
| wires of vss | 0 | 0.0285 | +0.0285 |
| wires of rf_out | 0 | 0.0007 | +0.0007 |
| wires of d1 | 0 | 0.0018 | +0.0018 |
| wires of vg1, vbn, vctl and nc | 0 | 0.0000 | +0.0000 |
| all wire resistance | 0 | 0.1352 | +0.1352 |
| F, 1 + the terms | 1.8613 | 2.3196 | +0.4583 |
| NF at 2.44 GHz | 2.698 dB | 3.654 dB | +0.956 dB |

The wire resistance is 0.135 of the 0.458 that the layout adds to F - 1 (5.8 % of the extraction's output noise), most of it on the gate feed: in a series-resonant input the gate route carries the source's current, so its share is about its resistance over 50 ohm, and 0.055 is about 2.8 ohm in series with the gate (a 5 ohm gate path would cost about 0.4 dB of NF at the input, as the design review estimates). The vdd and vss returns come next, then M1's source path. Two thirds of the added noise is not the wires' own: M1's term rises by 0.19 and the tanks and M2 by 0.09 together, because the extraction's capacitance detunes the tanks (the band centre 4.3 % under the schematic's at ss) and loads the input, so that less gain and a poorer match lie between the source and M1's noise. The allowance in `make size` is what addresses that part (the next step); the redraw of the gate feed and the returns is the rest. This is the table before that redraw; it was not made after one, since no redraw has been done yet.

### Layout allowance

`make allowance` extracts lna_amp with resistance and `flow/allowance.tcl` reads from that netlist what the sizer's model needs: each node's capacitance to AC ground (x, rf_out, M1's gate, rf_in, rf_src, d1), the couplings that the model carries as elements of their own (x to rf_out across M2, g1 to rf_in across Cb, g1 to rf_src across Cex), and the resistance of the x, gate and vg2 routes, which an ngspice operating point of each net's resistors gives between the device terminals and the capacitor or pin at the route's other end. The file also holds the widths of M1 and M2 and the areas of Cb and Cex as drawn. The figures go to `layout/allowance.tcl`, which is committed with its generator, and `make allowance` fails when a fresh extraction differs from it by more than 10 % (at least 5 fF or 1 ohm). `tests/allowance.test` holds the figures to a hand sum and a hand resistance on a small netlist, and the moves below to hand figures.

The sizer changes the devices from pass to pass, so it moves each figure from the drawn sizes to its own (`lit::allowance::move`), and the check compares a fresh extraction moved to the committed sizes. The couplings inside M1 (to d1) and M2 (x to rf_out) go in proportion to the device's width, and the coupling across Cb in proportion to its area (0.090 fF per um2 in every drawing, on top of the MIM itself). The rest are least-squares fits over six drawings of the generator made during this study, with M1 of 88 to 336 um, M2 of 160 and 240 um and Cex of 26 to 103 um2; every drawing lay within 2.5 fF or 0.2 ohm of its fit:

| Figure | Fit |
|---|---|
| x to AC ground | 21.6 fF + 0.360 fF/um of M1 + 0.078 fF/um of M2 |
| rf_out | 18.5 fF + 0.064 fF/um of M2 |
| M1's gate | 10.5 fF + 0.106 fF/um of M1 |
| rf_src | 6.4 fF + 0.286 fF/um of M1 |
| g1 to rf_src | 7.7 fF + 0.038 fF/um of M1 + 0.075 fF/um2 of Cex |
| gate route | 2.0 ohm + 1953 ohm um / M1 |
| x route | 0.44 ohm + 78 ohm um / M1 |
| vg2 route | 0.67 ohm + 858 ohm um / M2 |

| Figure | Committed sizing (`layout/allowance.tcl`) |
|---|---|
| x, rf_out, gate, rf_in, rf_src, d1 to AC ground | 72.0, 31.6, 21.7, 12.1, 35.4, 60.0 fF |
| x to rf_out, g1 to rf_in, g1 to rf_src | 27.4, 47.7, 22.6 fF |
| x, gate and vg2 routes | 1.23, 22.4, 4.24 ohm |

`tclsh flow/size.tcl -allowance FILE` sizes with an allowance and then tunes both tanks again so that the model's gain peak falls on f0. Two loops of sizing, drawing and extracting were run on the sizer before the default specification took lna_bias's table (attempt 7 of [sizing.md](sizing.md)); they were not run again on the committed sizing (`tclsh flow/size.tcl -allowance ... -build build/qN`, Magic with `layout/run.tcl`, `signoff extract signoff/lna.toml lna_amp -D build=build/qN --to build/qN/extracted`, `tclsh flow/allowance.tcl -build build/qN -committed ...` and `tclsh benches/run_extracted.tcl -build build/qN tt ss ff`):

- With the committed model, passes q0 to q4. q3 and q4 sized the same block (current gain 6, M1 at gm/ID 15, 62 fingers, split 0.8) and q4's extraction held q3's allowance within the stated amount. Their extraction's band centre was recorded at 1.26 to 1.32 % under the prediction, but that figure does not come back from any committed state. Sized with the committed file (`tclsh flow/size.tcl -allowance layout/allowance.tcl -build build/q20`, drawn with `layout/run.tcl`, `signoff extract signoff/lna.toml lna_amp -D build=build/q20 --to build/q20/extracted` and `tclsh benches/run_extracted.tcl -build build/q20 tt ss ff`), the same block lands 3.85, 3.94 and 3.80 % under at tt, ss and ff, with S11 at 2.48 GHz of -8.45, -8.27 and -8.69 dB, gain 26.55, 23.96 and 29.17 dB and NF 3.42, 4.34 and 2.37 dB. A second pass with that extraction's own allowance lands 3.71, 3.87 and 3.59 % under (S11 -8.28, -8.09 and -8.52 dB), and its extraction holds the first pass's allowance (x 129.1 against 129.2 fF), so the loop has converged. The same runs on a copy of the commit that wrote the q3/q4 figures give the same sizes and f0. The one change found that brings the figure back is the junctions: with ad, as, pd and ps of the first pass's extraction set to zero, it lands 1.41, 1.27 and 1.44 % under. The schematic, the gm/ID tables and the allowance carry no junction area, where the extraction gives each finger its stripes. Whether the q3/q4 extractions lacked them could not be checked, because their folders are gone. The figure of the committed flow with the allowance is therefore 3.6 to 3.9 % under.
- With a model that also gave every device its source and drain junctions as drawn and the overlap capacitances (see below), passes q5 to q10 and one more. q8 and q9 sized the same block with the allowance changed by less than the stated amount, and so did q10 and the pass after it (x moved by 0.2 fF). Their extractions' band centres lay within +0.24 to +0.72 % of the prediction at tt, ss and ff, gain within 0.6 to 0.9 dB and NF within 0.16 dB.

`make size` runs without an allowance still. The first model missed the 1 % goal by 2.6 to 2.9 % (q20's figures above). The second met it, but with it the one-tone transient of `make op` fell 2.6 to 3.1 dB under the swing model at ss on every sizing tried then, against the 1.5 dB that the P1dB bench holds it to, so it was not committed at the time. It is now the committed model (doc/sizing.md, Junctions and overlaps): the junctions come from the generator's stripes of every device as drawn, and the swing model gained M1's own clip, which was the missing limit at ss. The loop of sizing, drawing and extracting with the allowance was not run again on it. The study behind the second model: the kit's MOSFET subcircuit sets ad, as, pd and ps to zero unless given, so the schematic and the gm/ID tables have no junction area, where the extraction gives each finger its stripes (0.58 um2 and 4.29 um for a 4 um finger at L = 0.35 um); adding them to the schematic of that time moved its band centre from 2.430 to 2.357 GHz at tt. ngspice's cgg, cgd and cdd of BSIM4 leave out the overlap capacitance (9.9 fF on each side of a 40 um nfet_01v8 at L = 0.15 um, where an AC run gives 46.7 fF on the gate against 27.1 fF in cgg). With both in the tables, the schematic, and M1c's drain and M1's source junction in the model, the model's band centre fell within 0.15 % of the schematic's at tt, ss and ff and its gain within 0.3 dB, and its gain at ss then agreed with simulation, which is what uncovered the swing model's optimism at ss.

### Run time on the extraction

These times are from the RF layout before its M2 was given partial met1 and the decoupling MIM (4501 resistors); the current drawing has 5423, and the times were not measured again. At tt on one ngspice thread (`tclsh benches/run_extracted.tcl -extresist '{threshold 0 include rf_in include rf_src include x include rf_out}' tt`), the AC and noise deck took 4.4 s on the extraction (4501 resistors) against 0.2 s on the schematic, and a 30 ns one-tone transient 98.0 s against 0.9 s. Magic's resistance extraction of the four RF nets alone gave 7193 resistors and 51.4 s, but moved the gain 4 dB. On the earlier layout, Magic's tolerance setting changed nothing in the runs made (from 1e-6 to 1000), and shorting the extraction's resistors under 0.3 ohm kept gain and NF within 0.05 dB but removed only 10 of 4369 resistors. So no leaner extraction was found that holds gain and NF within 0.1 dB, and the transient benches of the benches step cannot take the full extraction at three corners in CI (a 14-level P1dB sweep would take about 4 minutes a corner). They must run on a reduced netlist that lit::extract is still to make, checked against the full one at one point.

## The first, hand-sized version

Before the sizer, lna_amp was sized from a one-page calculation (M1 of 32 x 4 um at 1.8 mA, M2 of 40 x 4 um at 1.6 mA). That version is commit 383755e. Its operating-point run gave 3.73 mA at tt, 1.83 mA in M1 and 1.65 mA in M2. The same bench, with pfet_01v8 (L = 0.15 um) for M2 and M2r at ss, -40 C and 1.14 V, gave v(nc) = 0.080 V and a Mcap margin of -0.055 V, where the lvt devices gave +0.095 V. That run led to the low-threshold PMOS devices that the sizer keeps.
