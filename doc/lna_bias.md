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

The emitter pair is its own cell, bias_pnp, and the only part of lna_bias that is drawn so far. `layout/bias_pnp.tcl` paints each PNP itself, because the kit's generator only places its fixed cell. Each unit has a 3.40 um emitter in a 5.94 um n-base with a contacted base ring, inside a contacted p-tap ring for the collector. The units sit in a 3 by 3 array at a 7.68 um pitch, so that neighbouring collector rings merge, with Q1 at the centre and the eight units of Q2 around it. Q2's emitters are joined in met2, and Q1's leaves in met3. Magic extracts every unit as pnp_05v5_W3p40L3p40, and bias_pnp passes drc, lvs and pex in signoff (629 um2, 23.0 by 27.3 um with the met3 lead of ea). The rest of lna_bias is not drawn, so drc, lvs and pex are not run on it, and the power-up bench runs on the schematic.

## Reference current

The bias bench (`tclsh benches/run.tcl [-corner C] [-temp T] bias`) runs the `.op` of the cell alone and prints the output into the copy of M1 against the sizer's nominal (i_m1 / 24 = 78.82 uA). It fails when any source, output or loop device leaves saturation. Figures from the committed cell (this step's runs):

| Corner | Temp (C) | vdd (V) | unit (uA) | into M1's copy (uA) | ibias_dev_pct | into Mcap's reference (uA) | least margin (V) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 2.450 | 60.72 | 22.96 | 14.94 | 0.167 |
| tt | 27 | 1.20 | 3.170 | 76.60 | 2.82 | 18.86 | 0.149 |
| tt | 85 | 1.20 | 3.797 | 90.02 | 14.21 | 22.23 | 0.071 |
| ss | -40 | 1.14 | 2.111 | 52.69 | 33.15 | 13.15 | 0.049 |
| ss | 27 | 1.14 | 2.756 | 66.28 | 15.91 | 16.59 | 0.122 |
| ss | 85 | 1.14 | 3.302 | 77.28 | 1.95 | 19.46 | 0.062 |
| ff | -40 | 1.26 | 2.883 | 70.93 | 10.00 | 17.27 | 0.241 |
| ff | 27 | 1.26 | 3.727 | 89.93 | 14.10 | 21.95 | 0.158 |
| ff | 85 | 1.26 | 4.463 | 106.11 | 34.62 | 25.96 | 0.077 |
| sf | 27 | 1.20 | 3.169 | 79.88 | 1.34 | 19.47 | 0.142 |
| fs | 27 | 1.20 | 3.165 | 73.19 | 7.14 | 18.28 | 0.126 |
| ff_hot | 85 | 1.14 | 4.458 | 102.62 | 30.19 | 25.68 | 0.076 |
| ss_reslow | 85 | 1.14 | 4.467 | 100.52 | 27.53 | 26.01 | 0.036 |
| ff_reshigh | -40 | 1.26 | 2.133 | 52.67 | 33.18 | 12.82 | 0.257 |

The stretch row bias_spread (10 %) is missed, as the plan expected of a ΔVEB/R reference: the output moves from -33 % to +35 %. At tt and 27 C it sits 2.8 % under nominal, because MP3's drain (the copy of M1 at 0.84 V) sees less VSD than MP1's. The loop amplifier's output keeps 0.44 V to vdd and 0.30 V to vss at tt, 0.49 V and 0.28 V at ff, and 0.66 V and 0.049 V at ss, -40 C and 1.14 V, where its lower margin is the least of the whole table.

Hand check of the unit at tt and 27 C: VT ln 8 = 25.865 mV x 2.0794 = 53.78 mV, and the kit's R for 5.41 um is 17.06 kohm, so the unit is 3.152 uA against 3.170 uA simulated (0.6 % high). The unit tests hold this within 5 %.

In ngspice 45 the kit's xhigh_po resistor keeps the same value from -40 to 85 C (26.90 kohm at -40 C and 26.89 kohm at 85 C against 26.91 kohm at 27 C for 8.53 um), although its model carries tc1 = -1.47e-3 per K. The unit current therefore follows T alone (2.450, 3.170 and 3.797 uA at -40, 27 and 85 C, in the ratio of the absolute temperatures). R_G and RF use the same model. It is on the pending list.

## Loop stability

The loop bench opens the loop at the loop amplifier's output, in a copy of the cell that the bench is given (`lit::bias::open_loop`), and takes the loop gain by Middlebrook's voltage and current injection, T = (Tv Ti - 1) / (Tv + Ti + 2), from 1 Hz to 1 GHz. A `.nodeset` on the gate line keeps the operating point off the zero-current state, which the start-up branch removes only in a transient.

| Corner | DC loop gain (dB) | crossover (MHz) | phase margin (degrees) |
|---|---|---|---|
| tt | 27.7 | 1.85 | 88.6 |
| ss | 28.4 | 1.65 | 88.5 |
| ff | 26.5 | 1.98 | 89.1 |
| ss_cold | 19.8 | 1.45 | 91.8 |
| ff_hot | 25.6 | 2.04 | 89.4 |
| ss_reslow | 27.6 | 2.18 | 88.5 |
| ff_reshigh | 27.3 | 1.47 | 89.1 |

CC sets the one dominant pole at the gate line, so the margin stays near 90 degrees everywhere.

## Power-up

The power-up bench ramps vdd from 0 V to the corner's supply in 1 ns and in 1 ms with no initial operating point (`uic`), and follows the output into the copy of M1 to 20 us and to 1.05 ms. It fails when a run ends more than 1 % from the `.op` current or rises more than 10 % over it.

| Corner | fast: settled to 1 % (us) | fast: overshoot (%) | slow: settled to 1 % (us) | slow: overshoot (%) |
|---|---|---|---|---|
| tt | 0.97 | 0.001 | 962 | 0.002 |
| ss | 1.40 | 0.000 | 985 | 0.002 |
| ff | 0.54 | 0.005 | 860 | 0.002 |
| ss_cold | 1.29 | 0.001 | 986 | 0.001 |
| ff_hot | 0.89 | 0.000 | 983 | 0.001 |
| ss_reslow | 1.11 | 0.001 | 991 | 0.001 |
| ff_reshigh | 0.68 | 0.003 | 800 | 0.003 |

In the slow ramp the output follows vdd until the copy of M1 has its headroom, so it settles only near the end of the ramp. The start-up branch needed two changes on the way. With MNS2 at 0.42 / 1 um the fast ramp overshot by 130 % at ff and by 77 % at ss, -40 C, because the kick lasted until the emitters reached MNS1's threshold. With an ordinary pfet_01v8 as MPS the cell started only near full vdd at tt. MPS is now a pfet_01v8_lvt and MNS2 0.42 / 8 um.

## Noise of the bias line

The noise bench of lna prints nf_bias_add_db, the NF at 2.44 GHz with lna_bias less the NF with vg1 and vbn held by noiseless sources at the same operating point, in the same deck: 0.0008 dB at tt, 0.0005 dB at ss and 0.0012 dB at ff (stretch row 0.1 dB). The low-pass (about 50 kohm and 2 pF) and R_G keep the reference's noise out of the band.

## A flatter reference

One attempt added a VEB/R2 term: equal resistors R2 from each emitter node to vss, so that the sources carry VT ln 8 / R' + VEB / R2. With R' of 20.2 um and R2 of 230 um (0.69 um wide), and the other devices unchanged, the output at tt is 102.8 uA, and over tt, ss and ff at -40, 27 and 85 C and the four crossings it moves from -14 % to +18 % (against -31 % to +38 % for the committed cell, in the same runs). The gm of the copy of M1, which a constant-gm reference holds, then moves from -19 % to +27 % (against -13 % to +12 %). The attempt was not kept: it widens the gm spread that sets gain and NF, and the smaller current spread would pay off only through a new sizing. Its runs are `tclsh build/flat/run.tcl` on copies of the cell (not committed), with R2 of 150, 190 and 230 um.

## Sizing from the cell's table

`make bias-table` (`flow/bias_table.tcl`) writes `models/lna_bias_table.tcl`, the output against tt at every corner of the specification and the cell's own current beside it, and a specification can name it with `reference table FILE` in place of the placeholder. Sized that way, the block took M1 at 22 fingers and 2.08 mA with a split of 0.9 (two passes of table and sizing settled within 0.01 %), and its one-tone P1dB at ss fell 1.70 dB under the sizer's swing model (-15.95 against -14.24 dBm), past the 1.5 dB that `make op` holds. With the splits limited to 0.8 the sizer took 0.6 and the gap was still 1.54 dB. In those runs x swings in phase with rf_out by about a quarter of its amplitude (x falls to 0.79 V at -14 dBm at ss). A likely cause of the early compression is M2's gate-source voltage collapsing on that downward swing of x, which the swing model leaves out; it was not checked further. The default specification therefore keeps the placeholder until the swing model carries it. The committed table characterises the committed cell.
