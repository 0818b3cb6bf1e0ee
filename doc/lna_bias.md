# lna_bias, the constant-gm bias cell

lna_bias makes the unit current VT ln 8 / R from two pnp_05v5 emitters at an area ratio of 1 to 8 and a res_xhigh_po resistor, and copies it into two outputs: a diode copy of one finger of M1 under its cascode, whose gate voltage reaches M1 through an RC low-pass and R_G (the gate-bias line vg1), and Mcap's reference diode (vbn). pfet_01v8_lvt sources feed both emitter branches, because VEB reaches 0.82 V at ss and -40 C and an ordinary pfet_01v8 would leave no headroom at 1.14 V. An NMOS-input loop amplifier holds the two emitter nodes equal and drives the gates of every source. A start-up branch pulls that gate line down while the emitters are dark.

The cell is sized by `lit::bias` into the `bias` section of the sizing file, and `lit::netlist` writes `schematic/lna_bias.spice`. The unit and its multiples are chosen so that both outputs land on the currents that the sizer gives the block: 25 units into the copy of M1 (i_m1 / 24) and 6 into Mcap's reference (i_ref), which puts the unit at 3.153 uA and R at 17.06 kohm (5.41 um of 0.69 um wide xhigh_po, from the kit's sheet and head resistance).

| Device | Part | W / L (um) | Role |
|---|---|---|---|
| Q1, Q2_1 to Q2_8 | pnp_05v5_W3p40L3p40 | 3.4 x 3.4 emitter | emitter pair at 1 to 8, base and collector on vss |
| R0 | res_xhigh_po_0p69 | 0.69 / 5.41 | the ΔVEB resistor, in Q2's branch |
| MP1, MP2 | pfet_01v8_lvt | 4 / 1 | emitter sources, one unit each |
| MP3 | pfet_01v8_lvt | 25 x 4 / 1 | output into the copy of M1 |
| MP4 | pfet_01v8_lvt | 6 x 4 / 1 | output into Mcap's reference |
| MP5, MN6, MN5 | pfet_01v8_lvt, nfet_01v8 | 4 / 1, 8 / 2 | one unit into the loop amplifier's tail |
| MN1, MN2 | nfet_01v8_lvt | 16 / 1 | input pair: MN1 on Q2's node (diode side of the load), MN2 on Q1's node |
| ML1, ML2 | pfet_01v8_lvt | 2 / 1 | load mirror; ML2 and MN2 drive the gate line pg |
| CC | cap_mim_m3_1 | 22 x 22 | compensation, pg to vdd |
| MPS, MNS1, MNS2 | pfet_01v8_lvt, nfet_01v8 | 0.42 / 8, 4 / 1, 0.42 / 8 | start-up: MPS lifts st, MNS1 (gate on Q1's node) lowers it once current flows, MNS2 pulls pg down while st is high |
| MCD, MD | nfet_01v8 | 4 / 0.15 | one finger of M1 under one of M1c |
| RF, CF | res_xhigh_po_0p35, cap_mim_m3_1 | 0.35 / 7, 2 x 22.6 x 22.6 | the low-pass of the gate-bias line |
| MR | nfet_01v8 | 4 / 0.5 | Mcap's reference diode |

## Layout

`layout/lna_bias.tcl` draws the cell in Magic Tcl from the sizing file, and `make layout` runs it after bias_pnp. The cell is 189.8 by 56.9 um (GDS bounding box of the `make` run of this step).

- **The emitter pair** is its own cell, bias_pnp. `layout/bias_pnp.tcl` paints each PNP itself, because the kit's generator only places its fixed cell. Each unit has a 3.40 um emitter in a 5.94 um n-base with a contacted base ring, inside a contacted p-tap ring for the collector. The units sit in a 3 by 3 array at a 7.68 um pitch, so that neighbouring collector rings merge, with Q1 at the centre and the eight units of Q2 around it: common-centroid. Q2's emitters are joined in met2, and Q1's leaves in met3. Magic extracts every unit as pnp_05v5_W3p40L3p40. Its pins sit on met3 along its bottom edge.
- **The transistor row.** Every transistor stands in one row with the bottoms of its guard rings in line: the PMOS to the west in one n-well, with dummies at both ends, and the NMOS to the east. The input pair is drawn as two halves each, MN1 MN2 MN2 MN1 (common-centroid along the row), between dummies. Drains strap up and sources down to a bus under the ring; each section's met1 rail ties the rings and every source to its supply. The other nets rise in met3 into a routing channel with one met4 track a net.
- **The upper row.** bias_pnp, R0, RF, CC and CF stand over the channel and drop to their tracks; CF (two 22.6 um MIM units, vg1 to vss) and RF sit at the east end, beside vg1's exit. The MIM top plates reach their tracks in met5.
- **Pins** vg1, vbn, vdd and vss are met4 at the east edge, where lna's drawing will meet lna_amp.
- **Checks in the script.** No two met3 risers of different nets come within the met3 spacing. The current density of every rail, riser, via and track is held to the kit's limits at the worst corner, taken as every unit that the sources copy at +35 % (the largest spread of the table below) with 50 % on top: 0.223 mA on vdd and vss, 0.160 mA on vgd; the least margin is 1.30 (the single via1 from a rail to its riser, `make layout` of this step).

lna_bias carries no RF, so `signoff/lna.toml` leaves it at signoff's default `parasitics = "c"`: a DC reference needs no wire resistance, and Magic's resistance extraction was not tried on its diodes. signoff's drc, lvs and pex pass on lna_bias and on bias_pnp (`signoff run signoff/lna.toml --only drc,lvs,pex` of this step), and its three benches in signoff now run on the extraction (`signoff extract` writes it).

## Reference current

The bias bench (`tclsh benches/run.tcl [-corner C] [-temp T] [-netlist FILE] bias`) runs the `.op` of the cell alone and prints the output into the copy of M1 against the sizer's nominal (i_m1 / 24 = 78.82 uA). It fails when any source, output or loop device leaves saturation. The figures below are on the extraction of the drawn cell (`signoff extract signoff/lna.toml lna_bias --to build/extbias`, then the runner with `-netlist build/extbias/lna_bias.spice`; this step's runs), with the extraction's own devices and junctions and Magic's wiring capacitance:

| Corner | Temp (C) | vdd (V) | unit (uA) | into M1's copy (uA) | ibias_dev_pct | into Mcap's reference (uA) | least margin (V) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 2.450 | 60.72 | 22.96 | 14.94 | 0.167 |
| tt | 27 | 1.20 | 3.170 | 76.60 | 2.81 | 18.87 | 0.149 |
| tt | 85 | 1.20 | 3.796 | 90.02 | 14.21 | 22.23 | 0.071 |
| ss (ss_cold) | -40 | 1.14 | 2.111 | 51.51 | 34.64 | 12.89 | 0.049 |
| ss | 27 | 1.14 | 2.756 | 65.15 | 17.34 | 16.34 | 0.125 |
| ss | 85 | 1.14 | 3.302 | 76.19 | 3.33 | 19.21 | 0.062 |
| ff | -40 | 1.26 | 2.883 | 72.30 | 8.27 | 17.56 | 0.241 |
| ff | 27 | 1.26 | 3.728 | 91.26 | 15.79 | 22.23 | 0.158 |
| ff | 85 | 1.26 | 4.463 | 107.41 | 36.28 | 26.24 | 0.077 |
| sf | 27 | 1.20 | 3.169 | 77.56 | 1.59 | 18.98 | 0.142 |
| fs | 27 | 1.20 | 3.165 | 75.03 | 4.80 | 18.70 | 0.125 |
| ff_hot | 85 | 1.14 | 4.458 | 103.78 | 31.68 | 25.96 | 0.076 |
| ss_reslow | 85 | 1.14 | 4.466 | 99.38 | 26.09 | 25.71 | 0.038 |
| ff_reshigh | -40 | 1.26 | 2.133 | 53.81 | 31.73 | 13.06 | 0.257 |

The stretch row bias_spread (10 %) is missed, as the plan expected of a ΔVEB/R reference: the output moves from -35 % to +36 %. The schematic gives 76.60 uA at tt as well; at the crossings the two part most, 79.88 against 77.56 uA at sf and 73.19 against 75.03 uA at fs (schematic against extraction, this step's runs), which the extraction's drawn junctions of the copy of M1 may explain; that was not looked into. At tt and 27 C it sits 2.8 % under nominal, because MP3's drain (the copy of M1 at 0.84 V) sees less VSD than MP1's. The loop amplifier's output keeps 0.44 V to vdd and 0.30 V to vss at tt, 0.49 V and 0.28 V at ff and -40 C, and 0.66 V and 0.049 V at ss, -40 C and 1.14 V, where its lower margin is the least of the whole table.

Hand check of the unit at tt and 27 C: VT ln 8 = 25.865 mV x 2.0794 = 53.78 mV, and the kit's R for 5.41 um is 17.06 kohm, so the unit is 3.152 uA against 3.170 uA simulated (0.6 % high). The unit tests hold this within 5 %.

In ngspice 45 the kit's xhigh_po resistor keeps the same value from -40 to 85 C (26.90 kohm at -40 C and 26.89 kohm at 85 C against 26.91 kohm at 27 C for 8.53 um), although the combined model set that the benches include gives its body tc1 = -1.47e-3 - 5e-7 rs per K, about -2.47e-3 per K at the nominal sheet value rs of about 2 kohm (`resbody` in the kit's combined `models_resistors.spice`; the kit's ngspice set gives -1.47e-3 per K). The unit current therefore follows T alone (2.450, 3.170 and 3.797 uA at -40, 27 and 85 C, in the ratio of the absolute temperatures). R_G and RF use the same model. It is on the pending list.

## Loop stability

The loop bench opens the loop at the loop amplifier's output, in a copy of the cell that the bench is given (`lit::bias::open_loop`), and takes the loop gain by Middlebrook's voltage and current injection, T = (Tv Ti - 1) / (Tv + Ti + 2), from 1 Hz to 1 GHz. A `.nodeset` on the gate line keeps the operating point off the zero-current state, which the start-up branch removes only in a transient.

The loop opens in the extraction as well, because `lit::bias::open_loop` finds the loop amplifier's output device by its connections, not by its name. On the extraction (this step's runs, as for the table above):

| Corner | Temp (C) | DC loop gain (dB) | crossover (MHz) | phase margin (degrees) |
|---|---|---|---|---|
| tt | -40 | 26.3 | 1.57 | 87.1 |
| tt | 27 | 27.7 | 1.66 | 86.6 |
| tt | 85 | 27.6 | 1.67 | 86.7 |
| ss (ss_cold) | -40 | 19.9 | 1.30 | 89.9 |
| ss | 27 | 27.6 | 1.47 | 86.7 |
| ss | 85 | 28.4 | 1.49 | 86.5 |
| ff | -40 | 26.5 | 1.75 | 87.1 |
| ff | 27 | 27.0 | 1.85 | 86.8 |
| ff | 85 | 25.9 | 1.85 | 87.3 |
| sf | 27 | 26.8 | 1.80 | 86.5 |
| fs | 27 | 26.4 | 1.46 | 87.3 |
| ff_hot | 85 | 25.6 | 1.83 | 87.4 |
| ss_reslow | 85 | 27.6 | 1.95 | 86.4 |
| ff_reshigh | -40 | 27.3 | 1.33 | 87.2 |

The schematic gives 88.6 degrees and 1.85 MHz at tt; the extraction's 2 degrees less were not traced to a node. CC sets the one dominant pole at the gate line, so the margin stays near 90 degrees everywhere.

## Power-up

The power-up bench ramps vdd from 0 V to the corner's supply in 1 ns and in 1 ms with no initial operating point (`uic`), and follows the output into the copy of M1 to 20 us and to 1.05 ms. It fails when a run ends more than 1 % from the `.op` current or rises more than 10 % over it.

| Corner | Temp (C) | fast: settled to 1 % (us) | fast: overshoot (%) | slow: settled to 1 % (us) | slow: overshoot (%) |
|---|---|---|---|---|---|
| tt | -40 | 0.95 | 0.228 | 940 | 0.007 |
| tt | 27 | 1.04 | 0.014 | 962 | 0.000 |
| tt | 85 | 1.06 | 0.003 | 972 | 0.004 |
| ss (ss_cold) | -40 | 1.39 | 0.029 | 986 | 0.005 |
| ss | 27 | 1.47 | 0.026 | 980 | 0.003 |
| ss | 85 | 1.50 | 0.011 | 984 | 0.004 |
| ff | -40 | 0.71 | 0.617 | 866 | 0.006 |
| ff | 27 | 0.77 | 0.020 | 939 | 0.011 |
| ff | 85 | 0.80 | 0.002 | 958 | 0.004 |
| sf | 27 | 1.01 | 0.062 | 947 | 0.004 |
| fs | 27 | 1.08 | 0.032 | 978 | 0.000 |
| ff_hot | 85 | 0.96 | 0.003 | 984 | 0.003 |
| ss_reslow | 85 | 1.20 | 0.002 | 990 | 0.003 |
| ff_reshigh | -40 | 0.93 | 0.382 | 805 | 0.008 |

These are on the extraction (this step's runs, as above); signoff's rows bias_powerup_fast and bias_powerup_slow judge the same runs at tt, ss and ff. The schematic settles in 0.99 us at tt on the fast ramp.

The operating point that each run must reach comes from a deck of its own (lna_bias_powerup_op), with the `.nodeset` of the loop bench. Until this step both ran in one deck, and ngspice starts a `uic` transient from the `.nodeset` values rather than from 0 V: the emitters at 0.7 V and the gate line at 0.5 V. On the extraction that start stalled with the sources off at tt, ss and ff at -40 C and at ff with res high (the current 100 % short of the `.op` at 20 us), and on the schematic at tt and ss at -40 C (with ff at -40 C settling at 19.2 us of the 20 us window), and at 27 C it settled later than a start from 0 V (3.27 against 1.04 us at tt on the extraction). The earlier table of this section, and the changes of the start-up branch below, were judged with that deck. A unit test holds the power-up deck free of `.nodeset`.

In the slow ramp the output follows vdd until the copy of M1 has its headroom, so it settles only near the end of the ramp. The start-up branch needed two changes on the way. With MNS2 at 0.42 / 1 um the fast ramp overshot by 130 % at ff and by 77 % at ss, -40 C, because the kick lasted until the emitters reached MNS1's threshold. With an ordinary pfet_01v8 as MPS the cell started only near full vdd at tt. MPS is now a pfet_01v8_lvt and MNS2 0.42 / 8 um.

## Noise of the bias line

The noise bench of lna prints nf_bias_add_db, the NF at 2.44 GHz with lna_bias less the NF with vg1 and vbn held by noiseless sources at the same operating point, in the same deck: 0.0008 dB at tt, 0.0005 dB at ss and 0.0012 dB at ff (stretch row 0.1 dB). The low-pass (about 50 kohm and 2 pF) and R_G keep the reference's noise out of the band.

## A flatter reference

One attempt added a VEB/R2 term: equal resistors R2 from each emitter node to vss, so that the sources carry VT ln 8 / R' + VEB / R2. With R' of 20.2 um and R2 of 230 um (0.69 um wide), and the other devices unchanged, the output at tt is 102.8 uA, and over tt, ss and ff at -40, 27 and 85 C and the four crossings it moves from -14 % to +18 % (against -31 % to +38 % for the committed cell, in the same runs). The gm of the copy of M1, which a constant-gm reference holds, then moves from -19 % to +27 % (against -13 % to +12 %). The attempt was not kept: it widens the gm spread that sets gain and NF, and the smaller current spread would pay off only through a new sizing. Its runs are `tclsh build/flat/run.tcl` on copies of the cell (not committed), with R2 of 150, 190 and 230 um.

## Sizing from the cell's table

`make bias-table` (`flow/bias_table.tcl`) writes `models/lna_bias_table.tcl`, the output against tt at every corner of the specification and the cell's own current beside it, and a specification can name it with `reference table FILE` in place of the placeholder. Sized that way, the block took M1 at 22 fingers and 2.08 mA with a split of 0.9 (two passes of table and sizing settled within 0.01 %), and its one-tone P1dB at ss fell 1.70 dB under the sizer's swing model (-15.95 against -14.24 dBm), past the 1.5 dB that `make op` holds. With the splits limited to 0.8 the sizer took 0.6 and the gap was still 1.54 dB. In those runs x swings in phase with rf_out by about a quarter of its amplitude (x falls to 0.79 V at -14 dBm at ss). A likely cause of the early compression is M2's gate-source voltage collapsing on that downward swing of x, which the swing model leaves out; it was not checked further. The default specification therefore keeps the placeholder until the swing model carries it. The committed table characterises the committed cell.
