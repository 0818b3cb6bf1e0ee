# Sizing of the folded-cascode LNA

`lit::size` turns `specs/ism24.tcl` and the gm/ID tables into `build/size/lna.tcl`, which holds the device sizes that `lit::netlist` and the layout read, the package and tank values, and the model's figures for every corner of the specification. The model is the one below. It sizes the block and predicts each corner, and simulation checks it. None of its figures is a pass mark.

## Method

1. **Current budget.** Every branch is a multiple of the bias cell's reference. The default specification takes the reference's spread from lna_bias's characterisation (`reference table`, written by `make bias-table`, see [lna_bias.md](lna_bias.md)): x1.17 at ss, x0.79 at ff, x1.52 at ff_hot and x1.49 at ss_reslow. The typical total is held to 6 mA / (1.52 x 1.05), with 5 % for mismatch. It feeds M1, M2 = split x M1, the replica M2 / K, M1's copy in the bias cell M1 / N (N its finger count) and the bias cell's own 33.3 uA. The sizer sizes lna_bias with the block, so the table and the sizing were made in turn until they agreed: from the table of the cell before, the sizing gave M1 34 fingers; the table of that cell, 30 fingers; and the table of that one and the next left the sizes as they were and no spread moved by more than 2e-4 (`make size` and `make bias-table` in turn, with the fall-back rule of the bench runner below). A specification may state the spread instead as a placeholder ΔVEB/R reference, I ∝ T / R(T), with a resistor coefficient and corner factors (`placeholder reference`), as one for a kit without a characterised bias cell must; the default had -2.3e-3 per K and factors 1.1 and 0.9, x1.25 at ss, x0.75 at ff and x1.53 at ff_hot, until this sizing.
2. **Candidates.** The sizer tries every split from 0.5 to 1.0, every gm/ID of M1 from 5 to 16 and current gains gm / (w0 Ct) from 1.5 to 6. M1's width follows from the table's current density (fingers of 4 um, an even count). Ct = gm / (gain x w0) sets Cex = Ct - Cgg. M2 runs at gm/ID = 6 with K = 10.
3. **Input match.** The model carries the pad and routing capacitance at rf_in and rf_src (from the kit's values, see [pads.md](pads.md)), Cb = 3 Ct, R_G as a shunt at the gate, and Lg and Ls with the loss of their stated Q. Ls is the first value from 0.1 to 12 nH at which Re(Zin) = 50 ohm once Lg has tuned out the reactance, and Lg must come out positive.
4. **Headroom.** At every corner, crossings included, M1 must keep 50 mV over VDSAT under the cascode (vdd - VGS - 1.2 / (gm/ID)), and Mcap must keep 50 mV under M2r and Mctl.
5. **Tanks.** L1 and L2 are the spirals for which the MIM capacitor is 30 % of the resonance capacitance at 2.44 GHz, after the device capacitance, the 150 fF load and the spiral's own capacitance at its hot end. The device capacitance at x is M1c's drain junction, M2's gate and M2's source junction; at rf_out it is M2's drain junction. M2's n-well sits on vdd, so both of its junctions go to AC ground. Each spiral comes from `lit::spiral` (see [spirals.md](spirals.md)).
6. **Small-signal model.** The input is solved at rf_in, g1 and rf_src. Node d1 splits M1's drain current between M1c (its gm) and the capacitance there (M1's drain junction, M1c's gate and source junction). The output is solved at x, rf_out and vg2. M2 carries gm (vx - vg2) + gds (vx - vo), and its gate capacitance divides against Cg2 and the replica's gm at vg2. Both matter: with the output swinging several times as far as x, M2's gds lowers the stage's output resistance to a few times Rp2 and took 1 to 1.5 dB of gain that the model missed, and Cg2 (36 ohm at f0) lets vg2 follow x by about a fifth. The gm/ID tables are made with a reference device of ten 4 um fingers, the finger width that the layout draws, because the kit's models are binned by finger width.
7. **Noise.** The noise factor sums the source, the Lg and Ls losses, R_G, M1's drain noise, M1c's drain noise (the share that the capacitance at d1 lets through to x), the interstage tank, M2 and the output tank, each referred through the same network. Gate-induced noise is left out, and so are the replica and control devices.
8. **P1dB.** M1's signal current is drawn from x and passes through M2 to rf_out, so the two nodes of the output branch swing in phase, and each can limit. rf_out clips on its way up, when it comes within M2's VDSAT (1.2 / (gm/ID), as in the headroom check) of x, which sits at vdd less the drop of M1's and M2's currents in L1. x clips on its way down, when it comes within M1c's VDSAT (1.2 / (gm/ID)) of M1's drain, which sits one VGS of M1c under vdd (taken as M1's VGS, as in the headroom check); x's swing is its share of rf_out's in the small-signal model at f0, so that clip is referred to rf_out by the same share. A sine clipped on one side at c loses 1 dB of its fundamental at an amplitude of c / 0.6686; clipped on both sides, the sizer finds the amplitude at which the two losses together make 1 dB, so the input P1dB is 10 + 20 log10(amplitude) - gain in dBm, with the gain against the source's available voltage. The 1 dB loss is taken as that of the one-sided clip at 0.6686 (1 dB within 0.003 dB), the constant that the model had before x was added: the sizing before the present one sat within 0.003 dB of the P1dB that the sizer keeps at ff_hot, and the exact root alone moved its M1 from 24 to 22 fingers (`tclsh flow/size.tcl` with each). The input stage gives a further limit, where M1's peak signal current reaches twice its DC current, and the lower one counts. The sizing file gives both clips (clip_v, p1db_down_v in rf_out's terms) and the limiting node (p1db_limit: rf_out, x or input). M2 cutting off on x's downward swing is not a limit in the model: an attempt that made it one put the model up to 8.4 dB under the transient over 13 sizings; on spec_load600 at ff, x fell 0.21 V past M2's cut-off at -8 dBm while the gain had not yet fallen 1 dB (The models along the accepted axes, below).
9. **Selection.** A candidate must hold the gain row, S11 2.9 dB inside its row and P1dB 1.5 dB above its row at every corner, crossings included. The 2.9 dB is the model's 2 dB and 0.9 dB for mismatch, which is how far the worst of 30 mismatch samples at ss sat over the nominal run in the long form (0.9 dB on the sizing before this one, 0.91 dB on the committed one; doc/benches.md, Long form). The long form before put NF 0.3 dB over the nominal at ss (0.20 dB on the committed sizing), and the sizer reports a predicted NF within 0.3 dB of its row as a miss. It does not refuse such a block, because NF is what the selection minimises, so no other candidate does better. Among those, the sizer keeps the one with the least NF, worst over the band, at the worst signed-off corner, provided its gain-control span reaches the range row plus 2 dB at tt, ss and ff.
10. **Gain-control span.** At each 5 mV step of vctl, Mctl (its source near ground) carries what the table gives at that gate voltage with vdd less M2r's VSG across it, up to Mcap's share. M2 copies M2r's VSG less L1's DC drop (M1's current keeps that drop up when M2 carries little), at its own VDS. M2's gm and its gate capacitance at that current go into the model. vctl_min is the highest vctl at which the range reaches 12 dB at tt, ss and ff. Near vctl_min the gain moves 1.0 to 1.8 dB per 10 mV (0.98, 1.26 and 1.77 dB at ss, tt and ff in `make op`), so the 2 dB margin is 11 to 20 mV of vctl. The gm/ID tables carry VDS rows at 0.1 and 0.2 V besides 0.3 to 1.2 V, because near vctl_min the replica diode M2r sits at a VSG of about 0.22 V at ff: with the rows starting at 0.3 V the model read the replica's current at 0.3 V, and M2's current came out 15 % under the sweep's at ff.

The sizer refuses a specification for which no candidate holds every bound, and names the rows missed with the best figure any candidate reached, and the causes that stopped candidates early (no match, headroom, no spiral). A predicted NF or S11 past its row is written to the sizing file and printed as a predicted miss.

## Hand check at tt

These are the thesis's own equations for the inductively degenerated input (*The Design of Low-Voltage High Frequency CMOS Low Noise Amplifiers for Future Wireless Applications*, section 2.3), worked for the default specification, beside the sizer's numbers from `make size`.

| Quantity | Hand | Sizer |
|---|---|---|
| worst spread, ff_hot | lna_bias's table (`models/lna_bias_table.tcl`): 1.524 | 1.524 |
| current of M1, split 0.8, K = 10, N = 30 | (6 / (1.524 x 1.05) - 0.0333) / (1 + 0.8 + 0.08 + 1/30) = 1.942 mA | 1.942 mA, M2 1.554 mA |
| Ct from gm = 11.87 x 1.942 mA and a current gain of 3.5 | 23.06 mS / (3.5 x 1.533e10) = 0.430 pF | 0.430 pF (Cex 0.339 pF and Cgg 0.091 pF) |
| Ls and Lg with 160 fF at rf_in, 80 fF at rf_src and the losses of Lg and Ls | Re Zin = 50 ohm at Ls = 1.73 nH, Lg = 8.64 nH | Ls = 1.72 nH, Lg = 8.60 nH |
| input P1dB at tt from the swing | clip 0.974 V (x's clip, 3.06 V in rf_out's terms, lies past the amplitude), 10 + 20 log10(0.974 / 0.6686) - 29.05 = -15.78 dBm | -15.79 dBm |

For the match, the hand value of Zin is worked outwards from the source of M1. Ls (1.72 nH with 1.32 ohm of loss at Q = 20) in parallel with the 80 fF at rf_src gives 1.41 + j27.2 ohm, so Ls looks like 1.77 nH. The core, Cb = 3 Ct, Ct and that source impedance fed back by gm, is then 96.6 - j180.1 ohm, and with the 160 fF at rf_in in parallel it becomes 45.3 - j132.4 ohm. Lg = 132.4 ohm / w0 = 8.63 nH cancels the reactance, and its own loss at Q = 30 (4.4 ohm) brings Re(Zin) to 49.7 ohm; Re(Zin) = 50 ohm needs Ls = 1.73 nH and then Lg = 8.64 nH. The sizer also carries R_G as a shunt at the gate, which the hand leaves out, and lands on 50.0 ohm with about 1 % less Ls.

`tests/size.test` holds the sizer's Ls and Lg at tt to these hand figures within 2 %, the sized match to Re(Zin) = 50 ohm within 0.05 ohm, and the P1dB formula to a hand figure. It also holds the model to closed forms on an ideal input stage: Zin = 50 ohm and Gm = gm / (2 Rs w0 Ct) at resonance, Ls and Lg from Re(Zin) = Ls w0 / Qs + gm Ls / Ct + w0 Lg / Qg = 50 ohm, and M1's drain noise reaching the output halved.

## Simulation against the prediction

`make op` runs five benches on the sized schematic, each with the spirals as the `inductor` subcircuit of `models/inductor.spice` at each corner's resistance, Lg and Ls with their loss, the pads and the 150 fF load: the operating point at every corner (`benches/run_op.tcl`), the AC response and `.noise` (`benches/run_ac.tcl`), the noise terms (`benches/run_noise.tcl`), a one-tone transient (`benches/run_p1db.tcl`) and the gain-control sweep (`benches/run_span.tcl`). The source resistor is held at 290 K. The figures below are from those runs on the committed sizing.

| Corner | f0 sim / model | gain sim / model | NF max sim / model | S11 at 2.40 and 2.48 GHz, sim | P1dB sim / model |
|---|---|---|---|---|---|
| tt | 2.430 / 2.452 GHz | 28.6 / 29.1 dB | 2.71 / 2.51 dB | -17.5, -15.3 dB | -15.62 / -15.79 dBm |
| ss | 2.357 / 2.370 GHz | 25.9 / 26.4 dB | 3.78 / 3.49 dB | -14.6, -12.0 dB | -15.20 / -14.21 dBm |
| ff | 2.507 / 2.538 GHz | 30.9 / 31.1 dB | 1.78 / 1.76 dB | -15.3, -16.5 dB | -16.47 / -16.83 dBm |

The supply current is greatest at ff_hot, 5.43 mA against the 6 mA row (`benches/run_op.tcl`), and M1 and M2 carry 1.97 and 1.48 mA at tt against the sized 1.94 and 1.55 mA (M2 sees L1's drop on its VSG, which its replica does not). The band centre is 0.5 to 1.2 % under the model. The model's gain is 0.2 to 0.6 dB high, and its S11 is 0.8 to 11.8 dB better than simulation, so S11 at 2.48 GHz at ss (-12.0 dB) has the least margin of the binding rows. The model's NF is 0.20 dB under simulation at tt and 0.30 dB under at ss, both within the 0.5 dB that it is held to. Against the sizing before this one (placeholder reference, M1 24 fingers), the schematic's NF at ss rose from 3.68 to 3.78 dB and S11 at 2.48 GHz at ss improved from -11.3 to -12.0 dB.

### Noise terms

`benches/run_noise.tcl` runs `.noise` at 2.44 GHz with ngspice's per-generator summary and groups every generator by device. Each term is its share of F - 1. ngspice gives the body of the kit's res_xhigh_po, a voltage-dependent resistor, no noise, so the bench runs a second time with R_G as a linear resistor of the kit device's own value at that corner (25.5 kohm at tt and 25.1 kohm at ss in this run, against the 20 kohm the sizer aims for), and the table is from that run.

| Term | tt sim | tt model | ss sim | ss model |
|---|---|---|---|---|
| Lg loss | 0.091 | 0.091 | 0.109 | 0.109 |
| Ls loss | 0.012 | 0.014 | 0.013 | 0.017 |
| R_G | 0.011 | 0.014 | 0.014 | 0.017 |
| M1 | 0.512 | 0.468 | 0.815 | 0.729 |
| M1c | 0.027 | 0.011 | 0.046 | 0.017 |
| interstage tank | 0.083 | 0.071 | 0.138 | 0.117 |
| M2 | 0.020 | 0.015 | 0.046 | 0.035 |
| output tank | 0.075 | 0.068 | 0.133 | 0.119 |
| replica and control | 0.003 | not modelled | 0.003 | not modelled |
| bias cell | 0.001 | not modelled | 0.000 | not modelled |
| NF at 2.44 GHz | 2.64 dB | 2.43 dB | 3.65 dB | 3.34 dB |

M1 still sets the noise. Its term includes the kit model's flicker noise, which was 7.4 % of it at tt and 4.9 % at ss at 2.44 GHz on the sizing before this one (not run again), and the model's M1 term is 9 to 11 % low. The model misses M1c by a factor of about 2.7, because it takes M1c's gm without body effect and its VDS row as 0.6 V, where the operating point has d1 at 0.35 V. R_G adds 0.025 dB at tt and at ss as the linear resistor. With the kit's device it adds nothing in ngspice.

### Compression

`benches/run_p1db.tcl` steps the source from -32 dBm in 2 dB steps (14 levels), settles 8 periods and takes the fundamental at rf_out by a DFT over the next 10 whole periods. The gain at the lowest level is held to the AC gain within 0.1 dB (it is within 0.03 dB at ss and 0.02 dB at tt in `make op`), and P1dB is interpolated where the gain has fallen 1 dB. The settling was checked once on the earlier sizing by running 28 periods: the fundamental of the last two blocks of 10 periods agreed within 0.004 dB. The transient agrees with the swing model within 0.99 dB at tt, ss and ff (the bench fails past 1.5 dB). rf_out clips at the top, where M2 leaves saturation.

### Gain-control span

`benches/run_span.tcl` sweeps vctl from vdd down to 0.45 V in 5 mV steps and runs `.op` and `.ac` over the band at each step.

| Corner | range at vctl_min 0.485 V, sim / model | gap | worst S11 over the steps | vctl for 10 dB, sim |
|---|---|---|---|---|
| tt | 14.63 / 13.81 dB | -0.82 dB | -14.9 dB | 0.524 V |
| ss | 12.83 / 12.23 dB | -0.60 dB | -11.8 dB | 0.515 V |
| ff | 19.16 / 18.77 dB | -0.39 dB | -14.7 dB | 0.542 V |

The range holds the 10 dB row with 2.8 dB to spare at ss, and S11 stays under -8 dB at every step. The model is within 1 dB of the sweep at vctl_min at every corner, now a little pessimistic everywhere. Over the steps above vctl_min the worst gap is 0.95 dB (tt at 0.580 V, near the knee where Mcap leaves saturation, which the model takes as a sharp limit). Three effects were found while fixing the span model. M2's drain junction, with the n-well on x, coupled x to rf_out and left a floor of about 6.4 dB of gain however far vctl fell, so the well now sits on vdd. The tables' narrow reference fingers (1 um) put Mctl's weak-inversion current a factor of 2 low at ff, so the tables now use 4 um fingers. L1's DC drop, which M1's current keeps up, comes off M2's VSG and cut M2's current by a third at the low end at ss.

## The models along the accepted axes

`make axes` (`flow/axes.tcl`, outside CI) sizes the default specification and every specification of `tests/cases` in its own folder and runs the benches of `make op` on each: the operating point, the AC response, the noise terms, the one-tone P1dB at tt, ss and ff, and the gain-control sweep. Besides the four `spec_*` cases that signoff also draws, seven `axis_*` cases each change one figure of the default along the range that the sizer accepts: the load (100 and 400 fF), the pads (300 fF at rf_in and rf_src), the band centre (2.40 and 2.50 GHz, with the band 80 MHz wide around it) and the current (3 and 10 mA). Every case takes the reference's spread from the default's lna_bias table. The table below is `build/axes/table.md` of one `make -j3 axes` run on the committed sizer and benches (about 4 minutes on 6 cores). The P1dB column gives the transient's figure; its difference is the transient less the model, worst of tt, ss and ff, held to 1.5 dB; the span gap is the model's range less the sweep's at vctl_min, held to 1 dB; f0 is held to 5 %.

| specification | f0 worst (%) | P1dB tt / ss / ff simulated (dBm) | P1dB worst difference (dB) | limiting node tt / ss / ff | span gap worst (dB) | op, noise | held |
|---|---|---|---|---|---|---|---|
| ism24 | 1.22 at ff, pass | -15.62 / -15.20 / -16.47 | -0.99 at ss, pass | rf_out / rf_out / rf_out | -0.82 at tt, pass | pass | yes |
| spec_current14 | 3.09 at ff, pass | -14.02 / -13.35 / -15.23 | +2.28 at tt, fail | rf_out / rf_out / rf_out | -0.29 at tt, pass | op fails: mcap_margin -0.0165 at ss_reslow (> 0) | miss: op, p1db |
| spec_current4 | 1.94 at tt, pass | -13.52 / -13.57 / -14.52 | +0.51 at tt, pass | rf_out / rf_out / rf_out | +2.22 at ff, fail | op fails: i_m2_ma 0.6094 at tt (0.788 +/- 10 %) | miss: op, span |
| spec_load600 | 1.24 at ss, pass | -8.78 / -9.48 / -9.44 | +2.62 at ff, fail | rf_out / rf_out / input | +2.13 at ff, fail | op fails: i_m2_ma 1.0399 at tt (1.19 +/- 10 %) | miss: op, p1db, span |
| spec_pad0 | 1.85 at ff, pass | -14.04 / -13.44 / -15.23 | +1.37 at tt, pass | rf_out / rf_out / rf_out | +1.11 at ff, fail | pass | miss: span |
| axis_centre240 | 1.68 at ff, pass | -14.50 / -13.94 / -15.49 | +1.31 at tt, pass | rf_out / rf_out / rf_out | +0.43 at ff, pass | pass | yes |
| axis_centre250 | 1.22 at ff, pass | -15.92 / -15.67 / -16.82 | -1.53 at ss, fail | rf_out / rf_out / rf_out | -0.97 at tt, pass | pass | miss: p1db |
| axis_current10 | 1.67 at ff, pass | -15.21 / -14.37 / -16.25 | +0.89 at tt, pass | rf_out / rf_out / rf_out | -0.72 at tt, pass | pass | yes |
| axis_current3 | 0.59 at ff, pass | -10.91 / -11.70 / -11.07 | -2.23 at ss, fail | rf_out / rf_out / input | +1.72 at ff, fail | op fails: i_m2_ma 0.4976 at tt (0.587 +/- 10 %) | miss: op, p1db, span |
| axis_load100 | 1.17 at ff, pass | -15.91 / -15.46 / -16.89 | -1.12 at ss, pass | rf_out / rf_out / rf_out | -0.91 at tt, pass | pass | yes |
| axis_load400 | 1.82 at ss, pass | -12.19 / -12.52 / -12.87 | +4.19 at ff, fail | rf_out / rf_out / input | +1.17 at ff, fail | pass | miss: p1db, span |
| axis_pads300 | 3.36 at tt, pass | -12.69 / -11.93 / -13.89 | +2.26 at tt, fail | rf_out / rf_out / rf_out | +1.07 at ff, fail | pass | miss: p1db, span |

Four of the twelve hold every check (the default, axis_centre240, axis_current10 and axis_load100), and spec_pad0 holds all but the span. Until the benches took their frequencies from the specification, the two band-centre cases were judged at 2.44 GHz and over 2.40 to 2.48 GHz and missed; at their own centres they land near the default. The misses, with their figures above, are listed under litlna:case:p1db_model, litlna:case:span_axes and litlna:case:m2_current_axes in `signoff/pending`:

- **P1dB.** The model misses by more than 1.5 dB on six sizings. It is pessimistic on four: by 2.28 and 2.26 dB at tt on spec_current14 and axis_pads300, and by 2.62 and 4.19 dB at ff on spec_load600 and axis_load400. It is optimistic on two: by 2.23 dB at ss on axis_current3 and by 1.53 dB at ss on axis_centre250, just past the bound. x never limits: in rf_out's terms its clip lies at 1.12 to 4.14 V against rf_out's 0.76 to 1.10 V over the twelve sizings at tt, ss and ff, so the second node moves no figure of the table. Two causes show. Where the input limit sets the model's figure (axis_current3, axis_load400 and spec_load600 at ff), it is pessimistic by construction: a square-law device whose drive passes its cut-off gives more fundamental, not less (a hand integration of I (1 + a sin t)^2 kept at zero below cut-off gives +0.19 dB at a = 1.5 and +0.67 dB at a = 2), so M1 reaching cut-off is the onset of distortion, not of compression. Where rf_out limits, the larger loads carry a larger swing than the clip: at ff, the fundamental at rf_out at P1dB is 1.76 V on axis_load400 against 1.48 V on the default (from the transient's P1dB and AC gain), at clips of 1.10 and 1.09 V. The tank at rf_out holds its voltage sinusoidal while M2 is in triode for part of the period, so the loss of fundamental follows M2's current, not a clipped voltage. A model of M2's current over the period, with its triode conductance, is the next attempt; it is not made here.
- **Span.** The span model misses on six sizings by 1.07 to 2.22 dB, each time at ff and each time optimistic (the model's range larger than the sweep's). On the other six it holds within 0.97 dB. Before the gm/ID tables had rows at VDS 0.1 and 0.2 V (Method, item 10), it missed on eight of these twelve, by 1.12 to 2.86 dB.
- **M2's current.** On spec_current4, spec_load600 and axis_current3, M2 carries 13 to 23 % less than the sizing's nominal at tt (the op bench holds it to 10 %), and spec_current14 leaves Mcap 17 mV short of saturation at ss_reslow. The sizing's nominal is the mirror ratio times M2r's current, while M2 sees L1's DC drop on its VSG and another VDS than M2r; which of the two costs the most was not run apart.

The first run of this table, on the sizer before the default took lna_bias's table and the new VDS rows, held four of twelve (the P1dB misses from +1.67 to +6.06 dB, the span misses on eight); it is in the history of this note. An earlier study, before the benches took their frequencies from the specification, ran six sizings and found the same pattern of P1dB misses. One attempt then added M2's cut-off on x's downward swing as a third bound, with a fitted share of M2's overdrive; no factor brought six sizings within 1.5 dB (the best left 3.9 dB), and a second study over 13 sizings with four fitted factors left 2.63 dB. Neither was kept.

## Attempts at the NF row

| Attempt | What changed | NF max tt / ss / ff | Other rows |
|---|---|---|---|
| 0 | peak-current bound of 0.6, 300 fF pads, spirals from `lit::spiral` (the committed sizing before this step) | 4.66 / 5.87 / 3.36 dB | gain 23.4 dB at tt |
| 1 | swing model in place of the peak-current bound with VDSAT = 2 / (gm/ID) and a 2 dB margin; M1c and d1 in the noise model; split, gm/ID and current gain searched; pads from the kit's values (160 and 80 fF); M2's well on vdd; tables with 1 um fingers | 3.60 / 4.73 / 2.49 dB | P1dB 0.7 to 1.6 dB above the model, span model 2.9 dB out at ff |
| 2 | tables with 4 um fingers | 3.74 / 4.93 / 2.60 dB | P1dB 1.4 to 2.0 dB above the model |
| 3 | VDSAT = 1.2 / (gm/ID) in the swing model, as in the headroom check | 2.96 / 4.10 / 2.02 dB | P1dB within 1.2 dB of the model |
| 4 | P1dB margin 1.5 dB (the agreement the transient shows), current gains in 0.25 steps from 3 to 4 | 2.84 / 3.95 / 1.94 dB | span model 1.4 to 1.9 dB out at ss and ff |
| 5 | L1's DC drop from M1's and M2's currents in the swing model and on M2's VSG in the span model | 2.99 / 4.03 / 2.05 dB | P1dB 1.6 dB above the model at ff |
| 6 | M2's gate node with Cg2 and the replica's gm in the model | 2.83 / 3.95 / 1.91 dB | span model 1.7 dB out at ff |
| 7 | M2's gds in the model | 2.62 / 3.68 / 1.77 dB | every row above; committed until the next |
| 8 | the reference's spread from lna_bias's table, sized in turn with the cell; gm/ID rows at VDS 0.1 and 0.2 V; lna_bias's unit kept near 3 uA | 2.71 / 3.78 / 1.78 dB | every row above; the committed sizing |

Attempts 1 to 6 were made with `tclsh flow/size.tcl` and the benches of `make op` on the sizer as it stood during this step; their sizings were not committed. Attempt 7 (M1 24 x 4 um at gm/ID 11, split 0.8, current gain 3.75) was committed until attempt 8 (M1 30 x 4 um at gm/ID 12, split 0.8, current gain 3.5), the committed sizing, which takes the real reference's spread and costs 0.1 dB of NF at ss; its figures are those of `make op` above. Attempts 5 to 7 changed the model only, and each let the sizer pick a different current gain. From attempt 3 on, the sizer was limited by P1dB at the hot low-resistor crossings, where the current is about 1.5 times typical and vdd 1.14 V: the next current gain up puts ff_hot under the bound of -18.5 dBm (attempt 8 predicts -18.33 dBm there). The NF at ss is 0.22 dB inside the row on the schematic in attempt 8 (0.32 dB in attempt 7). The review's extraction with wire resistance added 1.4 to 1.9 dB to the earlier sizing, so the RF layout step decides the row.
