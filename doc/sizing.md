# Sizing of the folded-cascode LNA

`lit::size` turns `specs/ism24.tcl` and the gm/ID tables into `build/size/lna.tcl`, which holds the device sizes that `lit::netlist` and the layout read, the package and tank values, and the model's figures for every corner of the specification. The model is the one below. It sizes the block and predicts each corner, and simulation checks it. None of its figures is a pass mark.

## Method

1. **Current budget.** Every branch is a multiple of the bias cell's reference. Until that cell exists, the specification states its spread as a ΔVEB/R reference, I ∝ T / R(T), with a resistor coefficient of -2.3e-3 per K and corner factors of 1.1 and 0.9. That gives x1.25 at ss, x0.75 at ff and x1.53 at the hot low-resistor crossings. The typical total is held to 6 mA / (1.53 x 1.05), with 5 % for mismatch. It feeds M1, M2 = split x M1, the replica M2 / K, M1's mirror M1 / N and 0.1 mA for the bias core.
2. **Candidates.** The sizer tries every split from 0.5 to 1.0, every gm/ID of M1 from 5 to 16 and current gains gm / (w0 Ct) from 1.5 to 6. M1's width follows from the table's current density (fingers of 4 um, an even count). Ct = gm / (gain x w0) sets Cex = Ct - Cgg. M2 runs at gm/ID = 6 with K = 10.
3. **Input match.** The model carries the pad and routing capacitance at rf_in and rf_src (from the kit's values, see [pads.md](pads.md)), Cb = 3 Ct, R_G as a shunt at the gate, and Lg and Ls with the loss of their stated Q. Ls is the first value from 0.1 to 12 nH at which Re(Zin) = 50 ohm once Lg has tuned out the reactance, and Lg must come out positive.
4. **Headroom.** At every corner, crossings included, M1 must keep 50 mV over VDSAT under the cascode (vdd - VGS - 1.2 / (gm/ID)), and Mcap must keep 50 mV under M2r and Mctl.
5. **Tanks.** L1 and L2 are the spirals for which the MIM capacitor is 30 % of the resonance capacitance at 2.44 GHz, after the device capacitance, the 150 fF load and the spiral's own capacitance at its hot end. The device capacitance at x is M1c's drain junction, M2's gate and M2's source junction; at rf_out it is M2's drain junction. M2's n-well sits on vdd, so both of its junctions go to AC ground. Each spiral comes from `lit::spiral` (see [spirals.md](spirals.md)).
6. **Small-signal model.** The input is solved at rf_in, g1 and rf_src. Node d1 splits M1's drain current between M1c (its gm) and the capacitance there (M1's drain junction, M1c's gate and source junction). The output is solved at x, rf_out and vg2. M2 carries gm (vx - vg2) + gds (vx - vo), and its gate capacitance divides against Cg2 and the replica's gm at vg2. Both matter: with the output swinging several times as far as x, M2's gds lowers the stage's output resistance to a few times Rp2 and took 1 to 1.5 dB of gain that the model missed, and Cg2 (36 ohm at f0) lets vg2 follow x by about a fifth. The gm/ID tables are made with a reference device of ten 4 um fingers, the finger width that the layout draws, because the kit's models are binned by finger width.
7. **Noise.** The noise factor sums the source, the Lg and Ls losses, R_G, M1's drain noise, M1c's drain noise (the share that the capacitance at d1 lets through to x), the interstage tank, M2 and the output tank, each referred through the same network. Gate-induced noise is left out, and so are the replica and control devices.
8. **P1dB.** The output clips on its way up, when rf_out comes within M2's VDSAT (1.2 / (gm/ID), as in the headroom check) of x, which sits at vdd less the drop of M1's and M2's currents in L1. A sine clipped on one side at c loses 1 dB of its fundamental at an amplitude of c / 0.6686, so the input P1dB is 10 + 20 log10(c / 0.6686) - gain in dBm, with the gain against the source's available voltage. The input stage gives a second limit, where M1's peak signal current reaches twice its DC current, and the lower one counts.
9. **Selection.** A candidate must hold the gain row, S11 2.9 dB inside its row and P1dB 1.5 dB above its row at every corner, crossings included. The 2.9 dB is the model's 2 dB and 0.9 dB for mismatch, which is how far the worst of 30 mismatch samples at ss sat over the nominal run in the long form. The same long form put NF 0.3 dB over the nominal at ss, and the sizer reports a predicted NF within 0.3 dB of its row as a miss. It does not refuse such a block, because NF is what the selection minimises, so no other candidate does better. Among those, the sizer keeps the one with the least NF, worst over the band, at the worst signed-off corner, provided its gain-control span reaches the range row plus 2 dB at tt, ss and ff.
10. **Gain-control span.** At each 5 mV step of vctl, Mctl (its source near ground) carries what the table gives at that gate voltage with vdd less M2r's VSG across it, up to Mcap's share. M2 copies M2r's VSG less L1's DC drop (M1's current keeps that drop up when M2 carries little), at its own VDS. M2's gm and its gate capacitance at that current go into the model. vctl_min is the highest vctl at which the range reaches 12 dB at tt, ss and ff. Near vctl_min the gain moves 1.0 to 1.7 dB per 10 mV (0.98, 1.24 and 1.74 dB at ss, tt and ff in `make op`), so the 2 dB margin is 11 to 20 mV of vctl.

The sizer refuses a specification for which no candidate holds every bound, and names the rows missed with the best figure any candidate reached, and the causes that stopped candidates early (no match, headroom, no spiral). A predicted NF or S11 past its row is written to the sizing file and printed as a predicted miss.

## Hand check at tt

These are the thesis's own equations for the inductively degenerated input (*The Design of Low-Voltage High Frequency CMOS Low Noise Amplifiers for Future Wireless Applications*, section 2.3), worked for the default specification, beside the sizer's numbers from `make size`.

| Quantity | Hand | Sizer |
|---|---|---|
| worst spread, ff_hot | (358.15 / 300.15) / (0.9 x 0.8666) = 1.530 | 1.530 |
| current of M1, split 0.8, K = 10, N = 24 | (3.735 - 0.1) / (1 + 0.8 + 0.08 + 1/24) = 1.892 mA | 1.892 mA, M2 1.513 mA |
| Ct from gm = 10.95 x 1.892 mA and a current gain of 3.75 | 20.7 mS / (3.75 x 1.533e10) = 0.360 pF | 0.360 pF (Cex 0.287 pF and Cgg 0.074 pF) |
| Ls and Lg with 160 fF at rf_in, 80 fF at rf_src and the losses of Lg and Ls | Re Zin = 50 ohm at Ls = 1.81 nH, Lg = 9.78 nH | Ls = 1.79 nH, Lg = 9.75 nH |
| input P1dB at tt from the swing | clip 0.976 V, 10 + 20 log10(0.976 / 0.6686) - 29.14 = -15.85 dBm | -15.86 dBm |

For the match, the hand value of Zin is worked outwards from the source of M1. Ls (1.79 nH with 1.38 ohm of loss at Q = 20) in parallel with the 80 fF at rf_src gives 1.47 + j28.5 ohm, so Ls looks like 1.86 nH. The core, Cb, Ct and that source impedance fed back by gm, is then 108.2 - j218.6 ohm, and with the 160 fF at rf_in in parallel it becomes 44.5 - j150.0 ohm. Lg = 150.0 ohm / w0 = 9.78 nH cancels the reactance, and its own loss at Q = 30 (5.0 ohm) brings Re(Zin) to 49.5 ohm. The sizer also carries R_G as a shunt at the gate, which the hand leaves out, and lands on 50.0 ohm with about 1 % less Ls.

`tests/size.test` holds the sizer's Ls and Lg at tt to these hand figures within 2 %, the sized match to Re(Zin) = 50 ohm within 0.05 ohm, and the P1dB formula to a hand figure. It also holds the model to closed forms on an ideal input stage: Zin = 50 ohm and Gm = gm / (2 Rs w0 Ct) at resonance, Ls and Lg from Re(Zin) = Ls w0 / Qs + gm Ls / Ct + w0 Lg / Qg = 50 ohm, and M1's drain noise reaching the output halved.

## Simulation against the prediction

`make op` runs five benches on the sized schematic, each with the spirals as the `inductor` subcircuit of `models/inductor.spice` at each corner's resistance, Lg and Ls with their loss, the pads and the 150 fF load: the operating point at every corner (`benches/run_op.tcl`), the AC response and `.noise` (`benches/run_ac.tcl`), the noise terms (`benches/run_noise.tcl`), a one-tone transient (`benches/run_p1db.tcl`) and the gain-control sweep (`benches/run_span.tcl`). The source resistor is held at 290 K. The figures below are from those runs on the committed sizing.

| Corner | f0 sim / model | gain sim / model | NF max sim / model | S11 at 2.40 and 2.48 GHz, sim | P1dB sim / model |
|---|---|---|---|---|---|
| tt | 2.430 / 2.452 GHz | 28.7 / 29.1 dB | 2.62 / 2.43 dB | -17.9, -15.0 dB | -15.96 / -15.86 dBm |
| ss | 2.353 / 2.368 GHz | 25.8 / 26.6 dB | 3.68 / 3.32 dB | -14.1, -11.3 dB | -15.82 / -14.54 dBm |
| ff | 2.507 / 2.538 GHz | 30.8 / 31.0 dB | 1.77 / 1.75 dB | -15.3, -16.3 dB | -16.56 / -16.69 dBm |

The supply current is greatest at ff_hot, 5.34 mA against the 6 mA row (`benches/run_op.tcl`), and M1 and M2 carry 1.92 and 1.44 mA at tt against the sized 1.89 and 1.51 mA (M2 sees L1's drop on its VSG, which its replica does not). The band centre is 0.6 to 1.2 % under the model. The model's gain is 0.2 to 0.8 dB high, and its S11 is 0.3 to 11 dB better than simulation, so S11 at 2.48 GHz at ss (-11.3 dB) has the least margin of the binding rows. The model's NF is 0.19 dB under simulation at tt and 0.36 dB under at ss, both within the 0.5 dB that it is held to.

### Noise terms

`benches/run_noise.tcl` runs `.noise` at 2.44 GHz with ngspice's per-generator summary and groups every generator by device. Each term is its share of F - 1. ngspice gives the body of the kit's res_xhigh_po, a voltage-dependent resistor, no noise, so the bench runs a second time with R_G as a linear resistor of the kit device's own value at that corner (25.6 kohm at tt and 29.4 kohm at ss, against the 20 kohm the sizer aims for), and the table is from that run.

| Term | tt sim | tt model | ss sim | ss model |
|---|---|---|---|---|
| Lg loss | 0.103 | 0.103 | 0.123 | 0.123 |
| Ls loss | 0.011 | 0.013 | 0.012 | 0.016 |
| R_G | 0.013 | 0.017 | 0.014 | 0.021 |
| M1 | 0.470 | 0.428 | 0.744 | 0.649 |
| M1c | 0.022 | 0.008 | 0.042 | 0.011 |
| interstage tank | 0.080 | 0.068 | 0.137 | 0.110 |
| M2 | 0.019 | 0.014 | 0.045 | 0.032 |
| output tank | 0.075 | 0.067 | 0.134 | 0.113 |
| replica and control | 0.003 | not modelled | 0.004 | not modelled |
| bias stand-ins | 0.000 | not modelled | 0.001 | not modelled |
| NF at 2.44 GHz | 2.55 dB | 2.35 dB | 3.53 dB | 3.17 dB |

M1 still sets the noise. Its term includes the kit model's flicker noise, which is still 7.4 % of it at tt and 4.9 % at ss at 2.44 GHz, and the model's M1 term is 9 to 13 % low. The model misses M1c by a factor of 3 to 4, because it takes M1c's gm without body effect and its VDS row as 0.6 V, where the operating point has d1 at 0.34 V. R_G adds 0.031 dB at tt and 0.027 dB at ss as the linear resistor. With the kit's device it adds nothing in ngspice.

### Compression

`benches/run_p1db.tcl` steps the source from -32 dBm in 2 dB steps (14 levels), settles 8 periods and takes the fundamental at rf_out by a DFT over the next 10 whole periods. The gain at the lowest level is held to the AC gain within 0.1 dB (it is within 0.039 dB at ss and 0.026 dB at tt in `make op`), and P1dB is interpolated where the gain has fallen 1 dB. The settling was checked once on the earlier sizing by running 28 periods: the fundamental of the last two blocks of 10 periods agreed within 0.004 dB. The transient agrees with the swing model within 1.28 dB at tt, ss and ff (the bench fails past 1.5 dB). rf_out clips at the top, where M2 leaves saturation.

### Gain-control span

`benches/run_span.tcl` sweeps vctl from vdd down to 0.45 V in 5 mV steps and runs `.op` and `.ac` over the band at each step.

| Corner | range at vctl_min 0.490 V, sim / model | gap | worst S11 over the steps | vctl for 10 dB, sim |
|---|---|---|---|---|
| tt | 13.98 / 13.96 dB | -0.02 dB | -14.7 dB | 0.524 V |
| ss | 12.63 / 12.44 dB | -0.19 dB | -11.1 dB | 0.518 V |
| ff | 18.09 / 18.88 dB | +0.79 dB | -14.7 dB | 0.541 V |

The range holds the 10 dB row with 2.6 dB to spare at ss, and S11 stays under -8 dB at every step. The model is within 1 dB of the sweep at vctl_min at every corner. Over the steps above vctl_min the worst gap is 1.00 dB (tt at 0.580 V, near the knee where Mcap leaves saturation, which the model takes as a sharp limit). Three effects were found while fixing the span model. M2's drain junction, with the n-well on x, coupled x to rf_out and left a floor of about 6.4 dB of gain however far vctl fell, so the well now sits on vdd. The tables' narrow reference fingers (1 um) put Mctl's weak-inversion current a factor of 2 low at ff, so the tables now use 4 um fingers. L1's DC drop, which M1's current keeps up, comes off M2's VSG and cut M2's current by a third at the low end at ss.

## P1dB over other specifications

The swing model of P1dB holds on the default block (within 1.28 dB), but not across the specifications that the sizer accepts. Six sizings were run through `benches/run_p1db.tcl` at tt, ss and ff: the default, the default sized from lna_bias's table (`reference table`, with the xhigh_po coefficients restored), and the four of `tests/cases`. The table gives the transient's P1dB beside the model's two bounds (dBm):

| Sizing | tt: transient / swing / current | ss | ff |
|---|---|---|---|
| default | -15.96 / -15.86 / -12.06 | -15.82 / -14.54 / -9.64 | -16.56 / -16.69 / -14.73 |
| from the table | -16.21 / -15.93 / -12.28 | -16.19 / -14.22 / -10.30 | -16.92 / -17.09 / -14.67 |
| spec_current4 | -13.36 / -13.74 / -10.88 | -13.48 / -13.34 / -8.97 | -14.22 / -14.24 / -13.21 |
| spec_current14 | -13.99 / -16.05 / -6.49 | -13.42 / -14.81 / -4.21 | -15.20 / -16.57 / -9.13 |
| spec_load600 | -8.59 / -10.20 / -10.16 | -9.39 / -9.45 / -8.37 | -8.48 / -10.60 / -12.39 |
| spec_pad0 | -13.78 / -15.46 / -12.56 | -13.60 / -14.54 / -10.52 | -14.57 / -15.98 / -14.94 |

The model is optimistic at ss on the default and on the table sizing (1.97 dB there, past the 1.5 dB that `make op` holds), and pessimistic on spec_current14, spec_pad0 and spec_load600, by up to 3.91 dB at ff on spec_load600, where the peak-current bound sets the model's figure. At -16 dBm at ss on the table sizing (a transient with M2's and M1c's operating figures saved), M2 keeps 0.38 V of VSD against a VDSAT of 0.25 V, so rf_out does not clip on its way up. Instead x falls to 0.878 V, 0.04 V over M2's threshold above its gate, and M2's current swings from 0.33 to 2.91 mA around 1.55 mA: M2 nears cut-off on the downward swing of x, while M1c keeps 0.71 V of VDS. One attempt added a third bound, the input at which x's swing against M2's gate reaches a fitted share of M2's overdrive (2 / (gm/ID)), with x's swing taken from the small-signal model, and combined it with the swing bound (the up-clip eased by x's own swing, which is in phase) as a two-sided clip. No single factor brought all six within 1.5 dB: the best left 3.9 dB. The attempt was not kept, and the six further specifications along the accepted axes that the model must hold were not written.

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
| 7 | M2's gds in the model | 2.62 / 3.68 / 1.77 dB | every row above; the committed sizing |

Attempts 1 to 6 were made with `tclsh flow/size.tcl` and the benches of `make op` on the sizer as it stood during this step; their sizings were not committed. Attempt 7 is the committed sizing (M1 24 x 4 um at gm/ID 11, split 0.8, current gain 3.75). Attempts 5 to 7 changed the model only, and each let the sizer pick a different current gain. From attempt 3 on, the sizer was limited by P1dB at the hot low-resistor crossings, where the current is 1.53 times typical and vdd 1.14 V: the next current gain up puts ff_hot under the bound of -18.5 dBm. The NF at ss is 0.32 dB inside the row on the schematic. The review's extraction with wire resistance added 1.4 to 1.9 dB to the earlier sizing, so the RF layout step decides the row.
