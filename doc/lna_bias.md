# lna_bias, the constant-gm bias cell

lna_bias makes the unit current VT ln 8 / R from two pnp_05v5 emitters at an area ratio of 1 to 8 and a res_xhigh_po resistor, and copies it into two outputs: a diode copy of one finger of M1 under its cascode, whose gate voltage reaches M1 through an RC low-pass and R_G (the gate-bias line vg1), and Mcap's reference diode (vbn). pfet_01v8_lvt sources feed both emitter branches, because VEB reaches 0.82 V at ss and -40 C and an ordinary pfet_01v8 would leave no headroom at 1.14 V. An NMOS-input loop amplifier holds the two emitter nodes equal and drives the gates of every source. A start-up branch pulls that gate line down while the emitters are dark.

The cell is sized by `lit::bias` into the `bias` section of the sizing file, and `lit::netlist` writes `schematic/lna_bias.spice`. The unit and its multiples are chosen so that both outputs land on the currents that the sizer gives the block: the copy of M1 takes a whole number of units exactly (i_m1 / 30, M1 having 30 fingers), and of the unit currents between half and twice the 3 uA aimed at, those that land Mcap's reference (i_ref) within 1 % of the best that any of them does are kept, and of these the one nearest 3 uA. That gives 20 units into the copy of M1 and 6 into Mcap's reference, which puts the unit at 3.237 uA and R at 16.61 kohm (5.27 um of 0.69 um wide xhigh_po, from the kit's sheet and head resistance). Before the rule kept the unit near 3 uA, the unit was the first that landed i_ref best, and a block re-sized from lna_bias's table moved it from 3.15 to 1.66 uA and then to 6.43 uA, where a device of the reference left saturation (doc/sizing.md, Method, item 1); the block that the default specification had before it took the table kept 25 units of 3.153 uA under both rules.

| Device | Part | W / L (um) | Role |
|---|---|---|---|
| Q1, Q2_1 to Q2_8 | pnp_05v5_W3p40L3p40 | 3.4 x 3.4 emitter | emitter pair at 1 to 8, base and collector on vss |
| R0 | res_xhigh_po_0p69 | 0.69 / 5.27 | the ΔVEB resistor, in Q2's branch |
| MP1, MP2 | pfet_01v8_lvt | 4 / 1 | emitter sources, one unit each |
| MP3 | pfet_01v8_lvt | 20 x 4 / 1 | output into the copy of M1 |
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

`layout/lna_bias.tcl` draws the cell in Magic Tcl from the sizing file, and `make layout` runs it after bias_pnp. The cell is 183.4 by 56.9 um (GDS bounding box of `make layout` on the committed sizing).

- **The emitter pair** is its own cell, bias_pnp. `layout/bias_pnp.tcl` paints each PNP itself, because the kit's generator only places its fixed cell. Each unit has a 3.40 um emitter in a 5.94 um n-base with a contacted base ring, inside a contacted p-tap ring for the collector. The units sit in a 3 by 3 array at a 7.68 um pitch, so that neighbouring collector rings merge, with Q1 at the centre and the eight units of Q2 around it: common-centroid. Q2's emitters are joined in met2, and Q1's leaves in met3. Magic extracts every unit as pnp_05v5_W3p40L3p40. Its pins sit on met3 along its bottom edge.
- **The transistor row.** Every transistor stands in one row with the bottoms of its guard rings in line: the PMOS to the west in one n-well, with dummies at both ends, and the NMOS to the east. The input pair is drawn as two halves each, MN1 MN2 MN2 MN1 (common-centroid along the row), between dummies. Drains strap up and sources down to a bus under the ring; each section's met1 rail ties the rings and every source to its supply. The other nets rise in met3 into a routing channel with one met4 track a net.
- **The upper row.** bias_pnp, R0, RF, CC and CF stand over the channel and drop to their tracks; CF (two 22.6 um MIM units, vg1 to vss) and RF sit at the east end, beside vg1's exit. The MIM top plates reach their tracks in met5.
- **Pins** vg1, vbn, vdd and vss are met4 at the east edge, where lna's drawing will meet lna_amp.
- **Checks in the script.** No two met3 risers of different nets come within the met3 spacing. The current density of every rail, riser, via and track is held to the kit's limits at the worst corner, taken as every unit that the sources copy at +35 % with 50 % on top: 0.197 mA on vdd and vss, 0.131 mA on vgd; the least margin is 1.47 (the single via1 from a rail to its riser, `make layout` on the committed sizing). The +35 % is the script's own figure and falls short of the table below, which reaches +57 % at ff and 85 C; at +57 % the same via1 keeps a margin of 1.26. The script was not changed here.

lna_bias carries no RF, so `signoff/lna.toml` leaves it at signoff's default `parasitics = "c"`: a DC reference needs no wire resistance, and Magic's resistance extraction was not tried on its diodes. signoff's drc, lvs and pex pass on lna_bias and on bias_pnp (`make signoff` on the committed sizing), and its three benches in signoff now run on the extraction (`signoff extract` writes it).

## Reference current

The bias bench (`tclsh benches/run.tcl [-corner C] [-temp T] [-netlist FILE] bias`) runs the `.op` of the cell alone and prints the output into the copy of M1 against the sizer's nominal (i_m1 / 30 = 64.75 uA). It fails when any source, output or loop device leaves saturation. The figures below are on the extraction of the drawn cell (`signoff extract signoff/lna.toml lna_bias --to build/extbias`, then `tclsh flow/bias_char.tcl`, which runs the bias, loop and power-up benches with `-netlist build/extbias/lna_bias.spice` and prints the three tables of this note; on the committed sizing), with the extraction's own devices and junctions and Magic's wiring capacitance:

| Corner | Temp (C) | vdd (V) | unit (uA) | into M1's copy (uA) | ibias_dev_pct | into Mcap's reference (uA) | least margin (V) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.20 | 2.150 | 42.95 | 33.67 | 13.13 | 0.177 |
| tt | 27 | 1.20 | 3.271 | 63.60 | 1.77 | 19.46 | 0.147 |
| tt | 85 | 1.20 | 4.519 | 85.85 | 32.60 | 26.38 | 0.061 |
| ss (ss_cold) | -40 | 1.14 | 1.842 | 36.37 | 43.83 | 11.26 | 0.058 |
| ss | 27 | 1.14 | 2.844 | 54.28 | 16.16 | 16.85 | 0.136 |
| ss | 85 | 1.14 | 3.970 | 73.31 | 13.22 | 22.99 | 0.052 |
| ff | -40 | 1.26 | 2.550 | 51.46 | 20.52 | 15.56 | 0.246 |
| ff | 27 | 1.26 | 3.844 | 75.64 | 16.83 | 22.92 | 0.156 |
| ff | 85 | 1.26 | 5.258 | 101.45 | 56.70 | 30.85 | 0.068 |
| sf | 27 | 1.20 | 3.269 | 64.32 | 0.65 | 19.57 | 0.139 |
| fs | 27 | 1.20 | 3.265 | 62.42 | 3.59 | 19.28 | 0.124 |
| ff_hot | 85 | 1.14 | 5.250 | 97.93 | 51.25 | 30.39 | 0.066 |
| ss_reslow | 85 | 1.14 | 5.260 | 93.78 | 44.84 | 30.06 | 0.028 |
| ff_reshigh | -40 | 1.26 | 1.856 | 37.67 | 41.82 | 11.38 | 0.261 |

The stretch row bias_spread (10 %) is missed, as the plan expected of a ΔVEB/R reference: with the resistor's temperature coefficient acting, the output moves from -44 % to +57 % over the table, because the unit follows T over a resistance that falls as T rises. The schematic gives 63.60 uA at tt as well; at the characterisation corners the two part most, 66.21 against 64.32 uA at sf and 60.91 against 62.42 uA at fs (schematic against extraction, `tclsh benches/run.tcl -corner C -netlist "schematic/bias_pnp.spice schematic/lna_bias.spice" bias` and the table above), which the extraction's drawn junctions of the copy of M1 may explain; that was not looked into. At tt and 27 C the output sits 1.8 % under nominal, because MP3's drain (the copy of M1) sees less VSD than MP1's. The loop amplifier's output keeps 0.45 V to vdd and 0.30 V to vss at tt, 0.48 V and 0.29 V at ff and -40 C, and 0.66 V and 0.058 V at ss, -40 C and 1.14 V (the bias bench's margin_high_v and margin_low_v on the extraction). The least margin of the table is MP3's, 0.028 V at ss_reslow, where 93.8 uA into the copy of M1 leaves the output source little headroom at 1.14 V. At ff and -40 C, Newton's method met a singular matrix at vg1 in the bias and power-up operating points, and the runner took them from the transient from 0 V (doc/benches.md, The cell lna and its fixture).

Hand check of the unit at tt and 27 C: VT ln 8 = 25.865 mV x 2.0794 = 53.78 mV, and the kit's R for 5.27 um is 16.61 kohm, so the unit is 3.238 uA. With the temperature coefficient, R at 27 C is 0.5 % under its 25 C value, which makes 3.254 uA by hand against 3.271 uA simulated on the extraction (0.5 % high; the table above). The unit tests hold the simulated unit to the hand figure within 5 %.

ngspice 45 turns the kit's voltage-dependent xhigh_po body into a behavioural source and drops its model's temperature coefficients, so that R0, RF and R_G would keep one value from -40 to 85 C. Every bench therefore restores them before its analyses. The runner finds each xhigh_po body of the deck and of the netlists it includes (`lit::kit::xhigh_bodies`) and writes an `alter` of tc1, tc2 and dtemp for each into the deck's `{XHIGH}`. The values come from the combined model set that the benches include: tc1 = -1.47e-3 - 5e-7 rs per K with the corner's sheet resistance rs (-2.47e-3 at the nominal 2 kohm, -2.62e-3 with res high and -2.32e-3 with res low) and tc2 = 2.7e-6, about the model's 25 C, which a dtemp of 2 K sets against ngspice's 27 C. The kit's ngspice model set gives the body only -1.47e-3 per K. The two sets differ, and the steeper one is used, because it is the worse case for the supply current when hot and for start-up when cold. ngspice then lists every behavioural body with its tc1 (`show b`), and the runner fails unless that list holds exactly the deck's bodies, each with the corner's coefficient. `tests/xhigh.test` holds a 0.69 by 5.41 um resistor to the kit's equations at -40, 27 and 85 C at every resistor corner within 0.2 % (19.96, 16.98 and 14.71 kohm at nominal).

## Loop stability

The loop bench opens the loop at the loop amplifier's output, in a copy of the cell that the bench is given (`lit::bias::open_loop`), and takes the loop gain by Middlebrook's voltage and current injection, T = (Tv Ti - 1) / (Tv + Ti + 2), from 1 Hz to 1 GHz. A `.nodeset` on the gate line keeps the operating point off the zero-current state, which the start-up branch removes only in a transient.

The loop opens in the extraction as well, because `lit::bias::open_loop` finds the loop amplifier's output device by its connections, not by its name. On the extraction (this step's runs, as for the table above):

| Corner | Temp (C) | DC loop gain (dB) | crossover (MHz) | phase margin (degrees) |
|---|---|---|---|---|
| tt | -40 | 26.7 | 1.55 | 86.5 |
| tt | 27 | 27.6 | 1.78 | 86.3 |
| tt | 85 | 27.2 | 1.92 | 86.7 |
| ss (ss_cold) | -40 | 21.7 | 1.29 | 88.4 |
| ss | 27 | 27.5 | 1.57 | 86.5 |
| ss | 85 | 27.9 | 1.72 | 86.6 |
| ff | -40 | 26.9 | 1.76 | 86.5 |
| ff | 27 | 26.9 | 1.99 | 86.6 |
| ff | 85 | 25.6 | 2.13 | 87.2 |
| sf | 27 | 26.7 | 1.93 | 86.2 |
| fs | 27 | 26.4 | 1.57 | 87.1 |
| ff_hot | 85 | 25.2 | 2.09 | 87.4 |
| ss_reslow | 85 | 27.1 | 2.22 | 86.5 |
| ff_reshigh | -40 | 27.6 | 1.29 | 86.7 |

The schematic gives 88.5 degrees and 1.98 MHz at tt (`tclsh benches/run.tcl -corner tt -netlist "schematic/bias_pnp.spice schematic/lna_bias.spice" loop`); the extraction's 2 degrees less were not traced to a node. CC sets the one dominant pole at the gate line, so the margin stays near 90 degrees everywhere.

## Power-up

The power-up bench ramps vdd from 0 V to the corner's supply in 1 ns and in 1 ms with no initial operating point (`uic`), and follows the output into the copy of M1 to 20 us and to 1.05 ms. It fails when a run ends more than 1 % from the `.op` current or rises more than 10 % over it.

| Corner | Temp (C) | fast: settled to 1 % (us) | fast: overshoot (%) | slow: settled to 1 % (us) | slow: overshoot (%) |
|---|---|---|---|---|---|
| tt | -40 | 0.89 | 0.030 | 916 | 0.000 |
| tt | 27 | 0.97 | 0.002 | 955 | 0.000 |
| tt | 85 | 1.00 | 0.007 | 973 | 0.003 |
| ss (ss_cold) | -40 | 1.37 | 0.027 | 982 | 0.007 |
| ss | 27 | 1.42 | 0.028 | 976 | 0.000 |
| ss | 85 | 1.40 | 0.033 | 985 | 0.024 |
| ff | -40 | 0.70 | 0.403 | 810 | 0.004 |
| ff | 27 | 0.73 | 0.000 | 928 | 0.010 |
| ff | 85 | 0.76 | 0.036 | 959 | 0.003 |
| sf | 27 | 0.98 | 0.031 | 942 | 0.003 |
| fs | 27 | 1.02 | 0.009 | 974 | 0.000 |
| ff_hot | 85 | 0.90 | 0.013 | 984 | 0.004 |
| ss_reslow | 85 | 1.14 | 0.001 | 990 | 0.000 |
| ff_reshigh | -40 | 0.97 | 0.333 | 772 | 0.729 |

These are on the extraction with the resistors' temperature coefficient acting (`tclsh flow/bias_char.tcl`, as above). signoff's rows bias_powerup_fast and bias_powerup_slow judge the same runs at tt, ss and ff, and bias_powerup_settle holds the fast ramp's settling to half of the 20 us run. The five cold and signed-off conditions settle in 0.97 us at tt, 1.40 us at ss, 0.70 us at ff, 1.37 us at ss, -40 C and 1.14 V, and 0.97 us at ff, -40 C with res and cap high (`tclsh benches/run.tcl -corner C -netlist build/extbias/lna_bias.spice powerup` with C of tt, ss, ff, ss_cold and ff_reshigh, the rows of the table above). The schematic settles in 0.92 us at tt on the fast ramp. An earlier count of about 40 us at ss and -40 C came from the deck that shared its `.nodeset` with the transients, described below, and not from the cell.

The operating point that each run must reach comes from a deck of its own (lna_bias_powerup_op), with the `.nodeset` of the loop bench. Until this step both ran in one deck, and ngspice starts a `uic` transient from the `.nodeset` values rather than from 0 V: the emitters at 0.7 V and the gate line at 0.5 V. On the extraction that start stalled with the sources off at tt, ss and ff at -40 C and at ff with res high (the current 100 % short of the `.op` at 20 us), and on the schematic at tt and ss at -40 C (with ff at -40 C settling at 19.2 us of the 20 us window), and at 27 C it settled later than a start from 0 V (3.27 against 1.04 us at tt on the extraction). The earlier table of this section, and the changes of the start-up branch below, were judged with that deck. A unit test holds the power-up deck free of `.nodeset`.

In the slow ramp the output follows vdd until the copy of M1 has its headroom, so it settles only near the end of the ramp. The start-up branch needed two changes on the way. With MNS2 at 0.42 / 1 um the fast ramp overshot by 130 % at ff and by 77 % at ss, -40 C, because the kick lasted until the emitters reached MNS1's threshold. With an ordinary pfet_01v8 as MPS the cell started only near full vdd at tt. MPS is now a pfet_01v8_lvt and MNS2 0.42 / 8 um.

## Noise of the bias line

The noise bench of lna prints nf_bias_add_db, the NF at 2.44 GHz with lna_bias less the NF with vg1 and vbn held by noiseless sources at the same operating point, in the same deck: 0.0009 dB at tt, 0.0006 dB at ss and 0.0010 dB at ff (stretch row 0.1 dB; `make signoff` on the committed sizing). The low-pass (about 50 kohm and 2 pF) and R_G keep the reference's noise out of the band.

## A flatter reference

One attempt added a VEB/R2 term: equal resistors R2 from each emitter node to vss, so that the sources carry VT ln 8 / R' + VEB / R2. With R' of 20.2 um and R2 of 230 um (0.69 um wide), and the other devices unchanged, the output at tt is 102.8 uA, and over tt, ss and ff at -40, 27 and 85 C and the four crossings it moves from -14 % to +18 % (against -31 % to +38 % for the cell of that time, 25 units of 3.153 uA, in the same runs, before the xhigh_po coefficients were restored). The gm of the copy of M1, which a constant-gm reference holds, then moves from -19 % to +27 % (against -13 % to +12 %). It was not run again on the present cell. The attempt was not kept: it widens the gm spread that sets gain and NF, and the smaller current spread would pay off only through a new sizing. Its runs are `tclsh build/flat/run.tcl` on copies of the cell (not committed), with R2 of 150, 190 and 230 um.

## Sizing from the cell's table

`make bias-table` (`flow/bias_table.tcl`) writes `models/lna_bias_table.tcl`, the output against tt at every corner of the specification and the cell's own current beside it, and the default specification names it (`reference table ../models/lna_bias_table.tcl`); a specification may instead state a placeholder spread (`placeholder reference`), as it must for a kit whose bias cell is not characterised. The committed table is written with the resistors' temperature coefficient acting, from the committed cell: x1.17 at ss, x0.79 at ff, x1.52 at ff_hot, x1.49 at ss_reslow and x0.59 at ss_cold, with the cell's own 33.3 uA at tt. That is close to the placeholder (x1.25 at ss, x0.75 at ff, x1.53 at ff_hot). Because the sizer sizes this cell with the block, the table and the sizing were made in turn until they agreed (doc/sizing.md, Method, item 1). On the sizing before this one, the table gave x1.16 at ss and a block whose one-tone P1dB at ss fell 1.97 dB under the swing model; the present block holds `make op` (doc/sizing.md).
