# lna_bias, the constant-gm bias cell

lna_bias makes the unit current VT ln 8 / R from two pnp_05v5 emitters at an area ratio of 1 to 8 and a res_xhigh_po resistor, and copies it into two outputs: a diode copy of one finger of M1 under its cascode, whose gate voltage reaches M1 through an RC low-pass and R_G (the gate-bias line vg1), and Mcap's reference diode (vbn). pfet_01v8_lvt sources feed both emitter branches, because VEB reaches 0.82 V at ss and -40 C and an ordinary pfet_01v8 would leave no headroom at 1.14 V. An NMOS-input loop amplifier holds the two emitter nodes equal and drives the gates of every source. A start-up branch pulls that gate line down while the emitters are dark.

The cell is sized by `lit::bias` into the `bias` section of the sizing file, and `lit::netlist` writes `schematic/lna_bias.spice`. The unit and its multiples are chosen so that both outputs land on the currents that the sizer gives the block: the copy of M1 takes a whole number of units exactly (i_m1 / 38, M1 having 38 fingers), and of the unit currents between half and twice the 3 uA aimed at, those that land Mcap's reference (i_ref) within 1 % of the best that any of them does are kept, and of these the one nearest 3 uA. That gives 21 units into the copy of M1 and 8 into Mcap's reference, which puts the unit at 2.417 uA and R at 22.26 kohm (7.06 um of 0.69 um wide xhigh_po, from the kit's sheet and head resistance): no unit nearer 3 uA lands Mcap's reference within 1 % of the best (17 units of 2.98 uA would give Mcap's reference 7 units, 2 % off). Before the rule kept the unit near 3 uA, the unit was the first that landed i_ref best, and a block re-sized from lna_bias's table moved it from 3.15 to 1.66 uA and then to 6.43 uA, where a device of the reference left saturation (doc/sizing.md, Method, item 1); the block that the default specification had before it took the table kept 25 units of 3.153 uA under both rules.

| Device | Part | W / L (um) | Role |
|---|---|---|---|
| Q1, Q2_1 to Q2_8 | pnp_05v5_W3p40L3p40 | 3.4 x 3.4 emitter | emitter pair at 1 to 8, base and collector on vss |
| R0 | res_xhigh_po_0p69 | 0.69 / 7.06 | the ΔVEB resistor, in Q2's branch |
| MP1, MP2 | pfet_01v8_lvt | 4 / 1 | emitter sources, one unit each |
| MP3 | pfet_01v8_lvt | 21 x 4 / 1 | output into the copy of M1 |
| MP4 | pfet_01v8_lvt | 8 x 4 / 1 | output into Mcap's reference |
| MP5, MN6, MN5 | pfet_01v8_lvt, nfet_01v8 | 4 / 1, 8 / 2 | one unit into the loop amplifier's tail |
| MN1, MN2 | nfet_01v8_lvt | 16 / 1 | input pair: MN1 on Q2's node (diode side of the load), MN2 on Q1's node |
| ML1, ML2 | pfet_01v8_lvt | 2 / 1 | load mirror; ML2 and MN2 drive the gate line pg |
| CC | cap_mim_m3_1 | 22 x 22 | compensation, pg to vdd |
| MPS, MNS1, MNS2 | pfet_01v8_lvt, nfet_01v8 | 0.42 / 8, 4 / 1, 0.42 / 8 | start-up: MPS lifts st, MNS1 (gate on Q1's node) lowers it once current flows, MNS2 pulls pg down while st is high |
| MCD, MD | nfet_01v8 | 4 / 0.15 | one finger of M1 under one of M1c |
| RF, CF | res_xhigh_po_0p35, cap_mim_m3_1 | 0.35 / 7, 2 x 22.6 x 22.6 | the low-pass of the gate-bias line |
| MR | nfet_01v8 | 4 / 0.5 | Mcap's reference diode |

## Layout

`layout/lna_bias.tcl` draws the cell in Magic Tcl from the sizing file, and `make layout` runs it after bias_pnp. The cell is 187.3 by 56.9 um (GDS bounding box of `make layout` on the committed sizing).

- **The emitter pair** is its own cell, bias_pnp. `layout/bias_pnp.tcl` paints each PNP itself, because the kit's generator only places its fixed cell. Each unit has a 3.40 um emitter in a 5.94 um n-base with a contacted base ring, inside a contacted p-tap ring for the collector. The units sit in a 3 by 3 array at a 7.68 um pitch, so that neighbouring collector rings merge, with Q1 at the centre and the eight units of Q2 around it: common-centroid. Q2's emitters are joined in met2, and Q1's leaves in met3. Magic extracts every unit as pnp_05v5_W3p40L3p40. Its pins sit on met3 along its bottom edge.
- **The transistor row.** Every transistor stands in one row with the bottoms of its guard rings in line: the PMOS to the west in one n-well, with dummies at both ends, and the NMOS to the east. The input pair is drawn as two halves each, MN1 MN2 MN2 MN1 (common-centroid along the row), between dummies. Drains strap up and sources down to a bus under the ring; each section's met1 rail ties the rings and every source to its supply. The other nets rise in met3 into a routing channel with one met4 track a net.
- **The upper row.** bias_pnp, R0, RF, CC and CF stand over the channel and drop to their tracks; CF (two 22.6 um MIM units, vg1 to vss) and RF sit at the east end, beside vg1's exit. The MIM top plates reach their tracks in met5.
- **Pins** vg1, vbn, vdd and vss are met4 at the east edge, where lna's drawing will meet lna_amp.
- **Checks in the script.** No two met3 risers of different nets come within the met3 spacing. The current density of every rail, riser, via and track is held to the kit's limits at the worst corner, taken as every unit that the sources copy at +35 % with 50 % on top: 0.161 mA on vdd and vss, 0.103 mA on vgd; the least margin is 1.80 (the single via1 from a rail to its riser, `make layout` on the committed sizing). The +35 % is the script's own figure and falls short of the table below, which reaches +57 % at ff and 85 C; at +57 % the same via1 keeps a margin of 1.54. The script was not changed here.

lna_bias carries no RF, so `signoff/lna.toml` leaves it at signoff's default `parasitics = "c"`: a DC reference needs no wire resistance, and Magic's resistance extraction was not tried on its diodes. signoff's drc, lvs and pex pass on lna_bias and on bias_pnp (`make signoff` on the committed sizing), and its three benches in signoff now run on the extraction (`signoff extract` writes it).

## Reference current

The bias bench (`tclsh benches/run.tcl [-corner C] [-temp T] [-netlist FILE] bias`) runs the `.op` of the cell alone and prints the output into the copy of M1 against the sizer's nominal (i_m1 / 38 = 50.75 uA). It fails when any source, output or loop device leaves saturation. The figures below are on the extraction of the drawn cell (`signoff extract signoff/lna.toml lna_bias --to build/extbias`, then `tclsh flow/bias_char.tcl`, which runs the bias, loop and power-up benches with `-netlist build/extbias/lna_bias.spice` and prints the three tables of this note; on the committed sizing), with the extraction's own devices and junctions and Magic's wiring capacitance:

| Corner | Temp (C) | vdd (V) | unit (uA) | into M1's copy (uA) | ibias_dev_pct | into Mcap's reference (uA) | least margin (V) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 1.604 | 33.75 | 33.50 | 13.05 | 0.196 |
| tt | 27 | 1.20 | 2.441 | 50.04 | 1.40 | 19.32 | 0.160 |
| tt | 85 | 1.20 | 3.371 | 67.82 | 33.63 | 26.21 | 0.077 |
| ss (ss_cold) | -40 | 1.14 | 1.378 | 28.70 | 43.46 | 11.21 | 0.076 |
| ss | 27 | 1.14 | 2.123 | 42.88 | 15.52 | 16.73 | 0.148 |
| ss | 85 | 1.14 | 2.963 | 58.40 | 15.06 | 22.86 | 0.067 |
| ff | -40 | 1.26 | 1.902 | 40.43 | 20.34 | 15.46 | 0.255 |
| ff | 27 | 1.26 | 2.868 | 59.43 | 17.10 | 22.77 | 0.169 |
| ff | 85 | 1.26 | 3.921 | 79.88 | 57.40 | 30.63 | 0.084 |
| sf | 27 | 1.20 | 2.440 | 50.56 | 0.38 | 19.44 | 0.165 |
| fs | 27 | 1.20 | 2.436 | 49.28 | 2.89 | 19.15 | 0.136 |
| ff_hot | 85 | 1.14 | 3.917 | 78.12 | 53.93 | 30.26 | 0.083 |
| ss_reslow | 85 | 1.14 | 3.925 | 75.79 | 49.33 | 29.96 | 0.045 |
| ff_reshigh | -40 | 1.26 | 1.385 | 29.60 | 41.67 | 11.32 | 0.270 |

The stretch row bias_spread (10 %) is missed, as the plan expected of a ΔVEB/R reference: with the resistor's temperature coefficient acting, the output moves from -43 % to +57 % over the table, because the unit follows T over a resistance that falls as T rises. The schematic gives 50.04 uA at tt as well, now that it carries the junctions as drawn; at the characterisation corners the two still part, 52.21 against 50.56 uA at sf and 47.92 against 49.28 uA at fs (schematic against extraction, `tclsh benches/run.tcl -corner C -netlist "schematic/bias_pnp.spice schematic/lna_bias.spice" bias` and the table above), so the junctions, which the two now share, do not explain it; that was not looked into further. At tt and 27 C the output sits 1.4 % under nominal, because MP3's drain (the copy of M1) sees less VSD than MP1's. The loop amplifier's output keeps 0.44 V to vdd and 0.33 V to vss at tt, 0.48 V and 0.31 V at ff and -40 C, and 0.65 V and 0.076 V at ss, -40 C and 1.14 V (the bias bench's margin_high_v and margin_low_v on the extraction). The least margin of the table is MP3's, 0.045 V at ss_reslow, where 75.8 uA into the copy of M1 leaves the output source little headroom at 1.14 V. At ff and -40 C, Newton's method met a singular matrix at vg1 in the bias and power-up operating points of the sizing before this one, and the runner took them from the transient from 0 V (doc/benches.md, The cell lna and its fixture).

Hand check of the unit at tt and 27 C: VT ln 8 = 25.865 mV x 2.0794 = 53.78 mV, and the kit's R for 7.06 um is 22.26 kohm, so the unit is 2.416 uA. With the temperature coefficient, R at 27 C is 0.5 % under its 25 C value, which makes 2.428 uA by hand against 2.441 uA simulated on the extraction (0.5 % high; the table above). The unit tests hold the simulated unit to the hand figure within 5 %.

ngspice 45 turns the kit's voltage-dependent xhigh_po body into a behavioural source and drops its model's temperature coefficients, so that R0, RF and R_G would keep one value from -40 to 85 C. Every bench therefore restores them before its analyses. The runner finds each xhigh_po body of the deck and of the netlists it includes (`lit::kit::xhigh_bodies`) and writes an `alter` of tc1, tc2 and dtemp for each into the deck's `{XHIGH}`. The values come from the combined model set that the benches include: tc1 = -1.47e-3 - 5e-7 rs per K with the corner's sheet resistance rs (-2.47e-3 at the nominal 2 kohm, -2.62e-3 with res high and -2.32e-3 with res low) and tc2 = 2.7e-6, about the model's 25 C, which a dtemp of 2 K sets against ngspice's 27 C. The kit's ngspice model set gives the body only -1.47e-3 per K. The two sets differ, and the steeper one is used, because it is the worse case for the supply current when hot and for start-up when cold. ngspice then lists every behavioural body with its tc1 (`show b`), and the runner fails unless that list holds exactly the deck's bodies, each with the corner's coefficient. `tests/xhigh.test` holds a 0.69 by 5.41 um resistor to the kit's equations at -40, 27 and 85 C at every resistor corner within 0.2 % (19.96, 16.98 and 14.71 kohm at nominal).

## Loop stability

The loop bench opens the loop at the loop amplifier's output, in a copy of the cell that the bench is given (`lit::bias::open_loop`), and takes the loop gain by Middlebrook's voltage and current injection, T = (Tv Ti - 1) / (Tv + Ti + 2), from 1 Hz to 1 GHz. A `.nodeset` on the gate line keeps the operating point off the zero-current state, which the start-up branch removes only in a transient.

The loop opens in the extraction as well, because `lit::bias::open_loop` finds the loop amplifier's output device by its connections, not by its name. On the extraction (this step's runs, as for the table above):

| Corner | Temp (C) | DC loop gain (dB) | crossover (MHz) | phase margin (degrees) |
|---|---|---|---|---|
| tt | -40 | 27.5 | 1.29 | 86.1 |
| tt | 27 | 28.3 | 1.49 | 86.0 |
| tt | 85 | 27.8 | 1.61 | 86.3 |
| ss (ss_cold) | -40 | 24.4 | 1.09 | 87.0 |
| ss | 27 | 28.3 | 1.31 | 86.0 |
| ss | 85 | 28.6 | 1.44 | 86.2 |
| ff | -40 | 27.6 | 1.47 | 86.1 |
| ff | 27 | 27.6 | 1.67 | 86.2 |
| ff | 85 | 26.1 | 1.79 | 86.9 |
| sf | 27 | 27.8 | 1.61 | 85.8 |
| fs | 27 | 26.9 | 1.32 | 86.7 |
| ff_hot | 85 | 25.8 | 1.77 | 87.0 |
| ss_reslow | 85 | 28.0 | 1.89 | 86.0 |
| ff_reshigh | -40 | 28.2 | 1.07 | 86.3 |

The schematic gives 87.8 degrees and 1.65 MHz at tt (`tclsh benches/run.tcl -corner tt -netlist "schematic/bias_pnp.spice schematic/lna_bias.spice" loop`); the extraction's 1.8 degrees less were not traced to a node. CC sets the one dominant pole at the gate line, so the margin stays near 90 degrees everywhere.

## Power-up

The power-up bench ramps vdd from 0 V to the corner's supply in 1 ns and in 1 ms with no initial operating point (`uic`), and follows the output into the copy of M1 to 20 us and to 1.05 ms. It fails when a run ends more than 1 % from the `.op` current or rises more than 10 % over it.

| Corner | Temp (C) | fast: settled to 1 % (us) | fast: overshoot (%) | slow: settled to 1 % (us) | slow: overshoot (%) |
|---|---|---|---|---|---|
| tt | -40 | 0.91 | 0.198 | 895 | 0.009 |
| tt | 27 | 1.02 | 0.000 | 941 | 0.000 |
| tt | 85 | 1.04 | 0.006 | 961 | 0.004 |
| ss (ss_cold) | -40 | 1.38 | 0.073 | 972 | 0.010 |
| ss | 27 | 1.48 | 0.035 | 967 | 0.000 |
| ss | 85 | 1.48 | 0.009 | 978 | 0.004 |
| ff | -40 | 0.79 | 0.829 | 779 | 0.115 |
| ff | 27 | 0.76 | 0.002 | 909 | 0.000 |
| ff | 85 | 0.80 | 0.036 | 943 | 0.004 |
| sf | 27 | 1.02 | 0.034 | 925 | 0.000 |
| fs | 27 | 1.06 | 0.000 | 964 | 0.000 |
| ff_hot | 85 | 0.94 | 0.009 | 976 | 0.003 |
| ss_reslow | 85 | 1.18 | 0.007 | 986 | 0.003 |
| ff_reshigh | -40 | 1.01 | 6.583 | 809 | 1.414 |

These are on the extraction with the resistors' temperature coefficient acting (`tclsh flow/bias_char.tcl`, as above). signoff's rows bias_powerup_fast and bias_powerup_slow judge the same runs at tt, ss and ff, and bias_powerup_settle holds the fast ramp's settling to half of the 20 us run. The five cold and signed-off conditions settle in 1.02 us at tt, 1.48 us at ss, 0.76 us at ff, 1.38 us at ss, -40 C and 1.14 V, and 1.01 us at ff, -40 C with res and cap high (`tclsh benches/run.tcl -corner C -netlist build/extbias/lna_bias.spice powerup` with C of tt, ss, ff, ss_cold and ff_reshigh, the rows of the table above). The schematic settles in 0.95 us at tt on the fast ramp. The largest overshoot of the table is the fast ramp's 6.58 % at ff, -40 C with res and cap high, under the bench's 10 % but above the 0.33 % of the sizing before this one (21 units of 2.417 uA against 20 of 3.237 uA); it was not traced further. An earlier count of about 40 us at ss and -40 C came from the deck that shared its `.nodeset` with the transients, described below, and not from the cell.

The operating point that each run must reach comes from a deck of its own (lna_bias_powerup_op), with the `.nodeset` of the loop bench. Until this step both ran in one deck, and ngspice starts a `uic` transient from the `.nodeset` values rather than from 0 V: the emitters at 0.7 V and the gate line at 0.5 V. On the extraction that start stalled with the sources off at tt, ss and ff at -40 C and at ff with res high (the current 100 % short of the `.op` at 20 us), and on the schematic at tt and ss at -40 C (with ff at -40 C settling at 19.2 us of the 20 us window), and at 27 C it settled later than a start from 0 V (3.27 against 1.04 us at tt on the extraction). The earlier table of this section, and the changes of the start-up branch below, were judged with that deck. A unit test holds the power-up deck free of `.nodeset`.

In the slow ramp the output follows vdd until the copy of M1 has its headroom, so it settles only near the end of the ramp. The start-up branch needed two changes on the way. With MNS2 at 0.42 / 1 um the fast ramp overshot by 130 % at ff and by 77 % at ss, -40 C, because the kick lasted until the emitters reached MNS1's threshold. With an ordinary pfet_01v8 as MPS the cell started only near full vdd at tt. MPS is now a pfet_01v8_lvt and MNS2 0.42 / 8 um.

## Noise of the bias line

The noise bench of lna prints nf_bias_add_db, the NF at 2.44 GHz with lna_bias less the NF with vg1 and vbn held by noiseless sources at the same operating point, in the same deck: 0.0006 dB at tt, 0.0005 dB at ss and 0.0007 dB at ff (stretch row 0.1 dB; `make signoff` on the committed sizing). The low-pass (about 50 kohm and 2 pF) and R_G keep the reference's noise out of the band.

## A flatter reference

One attempt added a VEB/R2 term: equal resistors R2 from each emitter node to vss, so that the sources carry VT ln 8 / R' + VEB / R2. With R' of 20.2 um and R2 of 230 um (0.69 um wide), and the other devices unchanged, the output at tt is 102.8 uA, and over tt, ss and ff at -40, 27 and 85 C and the four crossings it moves from -14 % to +18 % (against -31 % to +38 % for the cell of that time, 25 units of 3.153 uA, in the same runs, before the xhigh_po coefficients were restored). The gm of the copy of M1, which a constant-gm reference holds, then moves from -19 % to +27 % (against -13 % to +12 %). It was not run again on the present cell. The attempt was not kept: it widens the gm spread that sets gain and NF, and the smaller current spread would pay off only through a new sizing. Its runs are `tclsh build/flat/run.tcl` on copies of the cell (not committed), with R2 of 150, 190 and 230 um.

## Sizing from the cell's table

`make bias-table` (`flow/bias_table.tcl`) writes `models/lna_bias_table.tcl`, the output against tt at every corner of the specification and the cell's own current beside it, and the default specification names it (`reference table ../models/lna_bias_table.tcl`); a specification may instead state a placeholder spread (`placeholder reference`), as it must for a kit whose bias cell is not characterised. The committed table is written with the resistors' temperature coefficient acting, from the committed cell: x1.18 at ss, x0.79 at ff, x1.54 at ff_hot, x1.53 at ss_reslow and x0.59 at ss_cold, with the cell's own 29.8 uA at tt. That is close to the placeholder (x1.25 at ss, x0.75 at ff, x1.53 at ff_hot). Because the sizer sizes this cell with the block, the table and the sizing were made in turn until they agreed (doc/sizing.md, Method, item 1). On an earlier sizing, the table gave x1.16 at ss and a block whose one-tone P1dB at ss fell 1.97 dB under the swing model; the present block, sized with the junctions and M1's own clip in the swing model, holds `make op` (doc/sizing.md).
