# Sizing of the folded-cascode LNA

`lit::size` turns `specs/ism24.tcl` and the gm/ID tables into `build/size/lna.tcl`, which holds the device sizes that `lit::netlist` and the layout read, the package and tank values, and the model's figures for every corner of the specification. The model is the one below. It sizes the block and predicts each corner, and simulation checks it. None of its figures is a pass mark.

## Method

1. **Current budget.** Every branch is a multiple of the bias cell's reference. The default specification takes the reference's spread from lna_bias's characterisation (`reference table`, written by `make bias-table`, see [lna_bias.md](lna_bias.md)): x1.18 at ss, x0.79 at ff, x1.54 at ff_hot and x1.53 at ss_reslow. The typical total is held to 6 mA / (1.54 x 1.05), with 5 % for mismatch. It feeds M1, M2 = split x M1, the replica M2 / K, M1's copy in the bias cell M1 / N (N its finger count) and the bias cell's own 29.8 uA. The sizer sizes lna_bias with the block, so the table and the sizing were made in turn until they agreed: with the junctions and overlaps of the present model (Junctions and overlaps, below), the sizing from the table of the cell before gave M1 38 fingers and a unit of 2.40 uA; the next two tables moved only the unit (2.417 uA) and the reference resistor, and the sizing after the third table was the same as the one before it (`make size` and `make bias-table` in turn, with the fall-back rule of the bench runner below). A specification may state the spread instead as a placeholder ΔVEB/R reference, I ∝ T / R(T), with a resistor coefficient and corner factors (`placeholder reference`), as one for a kit without a characterised bias cell must; the default had -2.3e-3 per K and factors 1.1 and 0.9, x1.25 at ss, x0.75 at ff and x1.53 at ff_hot, until this sizing.
2. **Candidates.** The sizer tries every split from 0.5 to 1.0, every gm/ID of M1 from 5 to 16 and current gains gm / (w0 Ct) from 1.5 to 6. M1's width follows from the table's current density (fingers of 4 um, an even count). Ct = gm / (gain x w0) sets Cex = Ct - Cgg. M2 runs at gm/ID = 6 with K = 10.
3. **Input match.** The model carries the pad and routing capacitance at rf_in and rf_src (from the kit's values, see [pads.md](pads.md)), Cb = 3 Ct, R_G as a shunt at the gate, and Lg and Ls with the loss of their stated Q. Ls is the first value from 0.1 to 12 nH at which Re(Zin) = 50 ohm once Lg has tuned out the reactance, and Lg must come out positive.
4. **Headroom.** At every corner, crossings included, M1 must keep 50 mV over VDSAT under the cascode (vdd - VGS - 1.2 / (gm/ID)), and Mcap must keep 50 mV under M2r and Mctl.
5. **Tanks.** L1 and L2 are the spirals for which the MIM capacitor is 30 % of the resonance capacitance at 2.44 GHz, after the device capacitance, the 150 fF load and the spiral's own capacitance at its hot end. The device capacitance at x is M1c's drain junction, M2's gate and M2's source junction; at rf_out it is M2's drain junction and its drain capacitance with the overlap. M2's n-well sits on vdd, so both of its junctions go to AC ground. Each junction is the table's drain junction at its bias, scaled by the diffusion area of that terminal as drawn against the reference device's drain (Junctions and overlaps, below). Each spiral comes from `lit::spiral` (see [spirals.md](spirals.md)).
6. **Small-signal model.** The input is solved at rf_in, g1, rf_src and d1. M1's Cgs (Cgg less Cgd, overlaps in) joins its gate to rf_src and its Cgd to d1, where M1c's gm and the capacitance there (M1's drain junction, M1c's gate and source junction) take M1's drain current. rf_src carries M1's source junction besides the pad and the routing. The output is solved at x, rf_out and vg2. M2 carries gm (vx - vg2) + gds (vx - vo), and its gate capacitance divides against Cg2 and the replica's gm at vg2. Both matter: with the output swinging several times as far as x, M2's gds lowers the stage's output resistance to a few times Rp2 and took 1 to 1.5 dB of gain that the model missed, and Cg2 (36 ohm at f0) lets vg2 follow x by about a fifth. The gm/ID tables are made with a reference device of ten 4 um fingers, the finger width that the layout draws, because the kit's models are binned by finger width.
7. **Noise.** The noise factor sums the source, the Lg and Ls losses, R_G, M1's drain noise, M1c's drain noise (the share that the capacitance at d1 lets through to x), the interstage tank, M2 and the output tank, each referred through the same network. Gate-induced noise is left out, and so are the replica and control devices.
8. **P1dB.** M1's signal current is drawn from x and passes through M2 to rf_out, so the two nodes of the output branch swing in phase, and each can limit. rf_out clips on its way up, when it comes within M2's VDSAT (1.2 / (gm/ID), as in the headroom check) of x, which sits at vdd less the drop of M1's and M2's currents in L1. x clips on its way down, when it comes within M1c's VDSAT (1.2 / (gm/ID)) of M1's drain, which sits one VGS of M1c under vdd (taken as M1's VGS, as in the headroom check); x's swing is its share of rf_out's in the small-signal model at f0, so that clip is referred to rf_out by the same share. A sine clipped on one side at c loses 1 dB of its fundamental at an amplitude of c / 0.6686; clipped on both sides, the sizer finds the amplitude at which the two losses together make 1 dB, so the input P1dB is 10 + 20 log10(amplitude) - gain in dBm, with the gain against the source's available voltage. The 1 dB loss is taken as that of the one-sided clip at 0.6686 (1 dB within 0.003 dB), the constant that the model had before x was added: the sizing before the present one sat within 0.003 dB of the P1dB that the sizer keeps at ff_hot, and the exact root alone moved its M1 from 24 to 22 fingers (`tclsh flow/size.tcl` with each). The input stage gives a further limit, where M1's peak signal current reaches twice its DC current, and the lower one counts. M1 leaves saturation in the same half-cycle as x's downward clip, at the peak of its current, when its gate has risen above its falling drain by its margin (M1's drain, as above, less 1.2 / (gm/ID) of M1, over a source at 0 V); the gate-to-drain swing is its share of rf_out's in the small-signal model, and the lower of that clip and x's, both in rf_out's terms, is the clip on that side. The sizing file gives the clips (clip_v; p1db_x_clip_v and p1db_d1_clip_v in their own terms; p1db_down_v, the lower of the two in rf_out's terms) and the limiting node (p1db_limit: rf_out, x, d1 or input). Without M1's clip the model sat 3.5 dB over the one-tone transient at ss once the junctions were in (a trial sizing of M1 20 fingers at ss, where M1 kept 0.07 V over its VDSAT at the operating point), and on the present sizing it lies within 1.24 dB. M2 cutting off on x's downward swing is not a limit in the model: an attempt that made it one put the model up to 8.4 dB under the transient over 13 sizings; on spec_load600 at ff, x fell 0.21 V past M2's cut-off at -8 dBm while the gain had not yet fallen 1 dB (The models along the accepted axes, below).
9. **Selection.** A candidate must hold the gain row, S11 2.9 dB inside its row and P1dB 1.5 dB above its row at every corner, crossings included. The 2.9 dB is the model's 2 dB and 0.9 dB for mismatch, which is how far the worst of 30 mismatch samples at ss sat over the nominal run in the long form (0.9 dB on an earlier sizing, 0.91 dB on the one before this; on the committed sizing the worst ss sample lies 2.6 dB over a nominal -19.63 dB and the worst of all, at ff, 0.56 dB over; doc/benches.md, Long form). The long form before put NF 0.3 dB over the nominal at ss (0.20 dB on the committed sizing), and the sizer reports a predicted NF within 0.3 dB of its row as a miss. It does not refuse such a block, because NF is what the selection minimises, so no other candidate does better. Among those, the sizer keeps the one with the least NF, worst over the band, at the worst signed-off corner, provided its gain-control span reaches the range row plus 2 dB at tt, ss and ff.
10. **Gain-control span.** At each 5 mV step of vctl, Mctl (its source near ground) carries what the table gives at that gate voltage with vdd less M2r's VSG across it, up to Mcap's share. M2 copies M2r's VSG less L1's DC drop (M1's current keeps that drop up when M2 carries little), at its own VDS. M2's gm and its gate capacitance at that current go into the model. vctl_min is the highest vctl at which the range reaches 12 dB at tt, ss and ff. Near vctl_min the gain moves 1.0 to 1.8 dB per 10 mV (0.96, 1.25 and 1.79 dB at ss, tt and ff in `make op`), so the 2 dB margin is 11 to 20 mV of vctl. The gm/ID tables carry VDS rows at 0.1 and 0.2 V besides 0.3 to 1.2 V, because near vctl_min the replica diode M2r sits at a VSG of about 0.22 V at ff: with the rows starting at 0.3 V the model read the replica's current at 0.3 V, and M2's current came out 15 % under the sweep's at ff.

The sizer refuses a specification for which no candidate holds every bound, and names the rows missed with the best figure any candidate reached, and the causes that stopped candidates early (no match, headroom, no spiral). A predicted NF or S11 past its row is written to the sizing file and printed as a predicted miss.

## Junctions and overlaps

The kit's MOSFET subcircuits set ad, as, pd and ps to zero unless they are given, and ngspice's BSIM4 leaves the overlap capacitances out of the cgg, cgs, cgd and cdd that it reports, so until this step the schematics and the gm/ID tables had no source or drain junction area and no overlap, where the extraction of the drawn cell has both. Now:

- **The schematics** give every transistor ad, as, pd and ps as the kit's generator draws it (`lit::diffusion`): nf + 1 stripes across the finger width, in the parts that the layout draws, with the end stripes on the terminal that the layout puts there (M1's source, M1c's drain, M2's source on both of its halves). The stripe widths are Magic's: at L = 0.15 um the end stripes of a device of two fingers or more are 0.31 um and the inner ones 0.33 um, a one-finger device has 0.29 um, and from L = 0.25 um every stripe is 0.29 um (`models/diffusion.tcl`, written by `make diffusion` from a one- and a two-finger device of every device and length, at finger widths of 0.42 and 4 um, which agree). `make extracted` holds every transistor of lna_amp's schematic to the sum over its fingers in the extraction, and `tclsh flow/bias_char.tcl` every transistor of lna_bias's; both agree on the committed sizing (areas and perimeters within 1e-3).
- **The tables' reference device**, ten 4 um fingers, carries its junctions the same way (drain on the five inner odd stripes, 6.6 um^2 and 43.3 um at L = 0.15 um), so the table's cbd is the drain junction as drawn. The sizer scales it to a device by the diffusion area of the terminal against the reference's drain: at x, M1c's drain (end stripes, 26.24 um^2 for 38 fingers) and M2's source (37.12 um^2 on its two halves); at rf_out, M2's drain; at d1, M1's drain and M1c's source; and at rf_src, M1's source, now in the model beside the pad and the routing.
- **The overlaps.** At every point of the table the deck also runs two AC analyses at 1 GHz, 1 V on the gate and then 1 V on the drain. The table's cgg and cgd are the gate currents of those runs, cgs is BSIM4's with the rest of the gate's overlap, and cdd is the drain current of the second run less the junction. At L = 0.15 um, VGS 0.7 V and VDS 0.6 V at tt the reference has a cgg of 46.4 fF against BSIM4's 26.8 fF, a cgd of 9.8 fF, and a drain capacitance with the junction of 23.3 fF (13.4 fF of it the junction). `tests/gmid.test` (gmid-5.1) holds that point of a table to a separate deck of the same device, with its junctions typed by hand, at 100 MHz: id and gm within 1 % of its `.op`, and cgg, cgd and the drain capacitance within 2 % of its AC currents (they agree to the fifth digit, so the overlap is the same at 100 MHz and 1 GHz).

With both in, the model's band centre lies within 0.53 % of the schematic's at tt, ss and ff (it was 0.5 to 1.2 % under it), and the extraction of the drawn lna_amp lands 4.3, 3.8 and 4.8 % under the prediction at tt, ss and ff, where it landed 7.8 to 8.7 % under before (`make extracted`, without the layout allowance in the sizing; doc/lna_amp.md). The junctions move the schematic itself: in an earlier trial, adding them to the schematic of that time moved its band centre from 2.430 to 2.357 GHz at tt (doc/lna_amp.md, Layout allowance). With them, the swing model of P1dB was 3.5 dB optimistic at ss on the first sizing that took them, because M1, with its drain one VGS of M1c under vdd, left saturation before either output node clipped; M1's own clip (Method, item 8) brought the model within 1.24 dB on the committed sizing.

## Hand check at tt

These are the thesis's own equations for the inductively degenerated input (*The Design of Low-Voltage High Frequency CMOS Low Noise Amplifiers for Future Wireless Applications*, section 2.3), worked for the default specification, beside the sizer's numbers from `make size`.

| Quantity | Hand | Sizer |
|---|---|---|
| worst spread, ff_hot | lna_bias's table (`models/lna_bias_table.tcl`): 1.542 | 1.542 |
| current of M1, split 0.8, K = 10, N = 38 | (6 / (1.542 x 1.05) - 0.0298) / (1 + 0.8 + 0.08 + 1/38) = 1.9286 mA | 1.9286 mA, M2 1.543 mA |
| Ct from gm = 12.97 x 1.9286 mA and a current gain of 4.5 | 25.01 mS / (4.5 x 1.533e10) = 0.3625 pF | 0.3624 pF (Cex 0.175 pF and Cgg 0.1875 pF, of which Cgd 0.0382 pF) |
| Ls and Lg with 160 fF at rf_in, 80 fF and M1's 68.9 fF source junction at rf_src, M1's Cgd against its drain and the losses of Lg and Ls | Re Zin = 50 ohm at Ls = 1.70 nH, Lg = 9.66 nH | Ls = 1.68 nH, Lg = 9.60 nH |
| input P1dB at tt from the swing | clip 0.982 V (the clip on the other side, M1's, 2.13 V in rf_out's terms, lies past the amplitude), 10 + 20 log10(0.982 / 0.6686) - 29.26 = -15.92 dBm | -15.92 dBm |

For the match, the hand value of Zin is worked outwards from the source of M1. Ls (1.70 nH with 1.30 ohm of loss at Q = 20) in parallel with the 149 fF at rf_src gives 1.48 + j27.8 ohm, so Ls looks like 1.81 nH. M1's Cgs is Ct less its Cgd (0.324 pF), and the Cgd of 38.2 fF sees the drain swing against the gate, the drain falling by gm / (gm1c + j w0 Cd1) = 0.96 - j0.17 of the gate-source voltage (M1c's 25.3 mS and 287 fF at d1). With that source impedance fed back by gm, Cb = 3 Ct and the 160 fF at rf_in in parallel, the core is 45.1 - j148.2 ohm. Lg = 148.2 ohm / w0 = 9.66 nH cancels the reactance, and its own loss at Q = 30 (4.9 ohm) brings Re(Zin) to 50 ohm at Ls = 1.70 nH. The sizer also carries R_G as a shunt at the gate, which the hand leaves out, and lands on 50.0 ohm with 1.7 % less Ls. Without the Cgd term (all of Cgg from gate to source, as in the thesis's form) the same hand steps give Ls = 1.50 nH and Lg = 9.88 nH, 11 % and 3 % off the sizer.

`tests/size.test` holds the sizer's Ls and Lg at tt to these hand figures within 2 %, the sized match to Re(Zin) = 50 ohm within 0.05 ohm, and the P1dB formula to a hand figure. It also holds the model to closed forms on an ideal input stage: Zin = 50 ohm and Gm = gm / (2 Rs w0 Ct) at resonance, Ls and Lg from Re(Zin) = Ls w0 / Qs + gm Ls / Ct + w0 Lg / Qg = 50 ohm, and M1's drain noise reaching the output halved.

## Simulation against the prediction

`make op` runs five benches on the sized schematic, each with the spirals as the `inductor` subcircuit of `models/inductor.spice` at each corner's resistance, Lg and Ls with their loss, the pads and the 150 fF load: the operating point at every corner (`benches/run_op.tcl`), the AC response and `.noise` (`benches/run_ac.tcl`), the noise terms (`benches/run_noise.tcl`), a one-tone transient (`benches/run_p1db.tcl`) and the gain-control sweep (`benches/run_span.tcl`). The source resistor is held at 290 K. The figures below are from those runs on the committed sizing.

| Corner | f0 sim / model | gain sim / model | NF max sim / model | S11 at 2.40 and 2.48 GHz, sim | P1dB sim / model |
|---|---|---|---|---|---|
| tt | 2.462 / 2.454 GHz | 29.5 / 29.3 dB | 2.06 / 2.31 dB | -16.0, -19.6 dB | -16.38 / -15.92 dBm |
| ss | 2.385 / 2.372 GHz | 27.0 / 26.7 dB | 2.75 / 3.01 dB | -19.7, -19.9 dB | -16.12 / -14.87 dBm |
| ff | 2.542 / 2.544 GHz | 31.4 / 31.1 dB | 1.42 / 1.70 dB | -12.4, -15.7 dB | -16.86 / -16.81 dBm |

The supply current is greatest at ff_hot, 5.55 mA against the 6 mA row (`benches/run_op.tcl`), and M1 and M2 carry 1.96 and 1.54 mA at tt against the sized 1.93 and 1.54 mA. The band centre is within 0.53 % of the model (it was 0.5 to 1.2 % under it before the junctions and overlaps were in both). The model's gain is 0.2 to 0.3 dB low, and its S11 is 6 to 14 dB better than simulation except at ss at 2.48 GHz (0.9 dB worse), so S11 at 2.40 GHz at ff (-12.4 dB) has the least margin of the binding rows; the model's S11 was already that optimistic before (0.8 to 11.8 dB), and adding M1's Cgd against its drain did not change it much, so its cause is open. The model's NF is now pessimistic: 0.25 dB over simulation at tt and 0.26 dB over at ss, within the 0.5 dB that it is held to. Against the sizing before this one (no junctions, M1 30 fingers at gm/ID 12 and a current gain of 3.5), the schematic's NF at ss fell from 3.78 to 2.75 dB and S11 at ss improved from -12.0 to -19.7 dB; the new sizing (M1 38 fingers at gm/ID 13, current gain 4.5) is what the model with the junctions, the overlaps and M1's clip picked.

### Noise terms

`benches/run_noise.tcl` runs `.noise` at 2.44 GHz with ngspice's per-generator summary and groups every generator by device. Each term is its share of F - 1. ngspice gives the body of the kit's res_xhigh_po, a voltage-dependent resistor, no noise, so the bench runs a second time with R_G as a linear resistor of the kit device's own value at that corner (25.5 kohm at tt and 25.1 kohm at ss in this run, against the 20 kohm the sizer aims for), and the table is from that run.

| Term | tt sim | tt model | ss sim | ss model |
|---|---|---|---|---|
| Lg loss | 0.102 | 0.102 | 0.121 | 0.121 |
| Ls loss | 0.011 | 0.010 | 0.012 | 0.012 |
| R_G | 0.013 | 0.016 | 0.016 | 0.021 |
| M1 | 0.300 | 0.334 | 0.424 | 0.463 |
| M1c | 0.040 | 0.077 | 0.061 | 0.106 |
| interstage tank | 0.061 | 0.062 | 0.092 | 0.095 |
| M2 | 0.019 | 0.014 | 0.040 | 0.032 |
| output tank | 0.056 | 0.061 | 0.092 | 0.100 |
| replica and control | 0.002 | not modelled | 0.002 | not modelled |
| bias cell | 0.000 | not modelled | 0.000 | not modelled |
| NF at 2.44 GHz | 2.05 dB | 2.24 dB | 2.70 dB | 2.90 dB |

M1 still sets the noise. Its term includes the kit model's flicker noise, which was 7.4 % of it at tt and 4.9 % at ss at 2.44 GHz on an earlier sizing (not run again), and the model's M1 term is 9 to 11 % high. The model now puts M1c at about twice the simulation's: with d1 a node of the input network, M1c's noise reaches the gate through M1's Cgd as well as through the capacitance at d1, and the model takes M1c's gm without body effect at a VDS row of 0.6 V, where the operating point has 0.80 V across it; which of these sets the factor was not run apart (before d1 joined the input network, the model missed M1c by a factor of about 2.7 the other way). R_G adds 0.034 dB at tt and 0.038 dB at ss as the linear resistor. With the kit's device it adds nothing in ngspice.

### Compression

`benches/run_p1db.tcl` steps the source from -32 dBm in 2 dB steps (14 levels), settles 8 periods and takes the fundamental at rf_out by a DFT over the next 10 whole periods. The gain at the lowest level is held to the AC gain within 0.1 dB (it is within 0.03 dB at ss and 0.02 dB at tt in `make op`), and P1dB is interpolated where the gain has fallen 1 dB. The settling was checked once on the earlier sizing by running 28 periods: the fundamental of the last two blocks of 10 periods agreed within 0.004 dB. The transient agrees with the swing model within 1.24 dB at tt, ss and ff (-0.46, -1.24 and -0.05 dB; the bench fails past 1.5 dB). The model's limit is rf_out clipping at the top, where M2 leaves saturation; M1's own clip lies at 2.13, 1.13 and 3.33 V in rf_out's terms at tt, ss and ff, against amplitudes of 1.47, 1.30 and 1.64 V.

### Gain-control span

`benches/run_span.tcl` sweeps vctl from vdd down to 0.45 V in 5 mV steps and runs `.op` and `.ac` over the band at each step.

| Corner | range at vctl_min 0.480 V, sim / model | gap | worst S11 over the steps | vctl for 10 dB, sim |
|---|---|---|---|---|
| tt | 14.61 / 14.03 dB | -0.58 dB | -15.4 dB | 0.520 V |
| ss | 12.41 / 12.12 dB | -0.29 dB | -18.8 dB | 0.506 V |
| ff | 19.81 / 19.63 dB | -0.18 dB | -11.9 dB | 0.540 V |

The range holds the 10 dB row with 2.4 dB to spare at ss, and S11 stays under -8 dB at every step. The model is within 1 dB of the sweep at vctl_min at every corner, a little pessimistic everywhere. Over the steps above vctl_min the worst gap is 0.80 dB (tt at 0.600 V and ff at 0.655 V, near the knee where Mcap leaves saturation, which the model takes as a sharp limit). Three effects were found while fixing the span model. M2's drain junction, with the n-well on x, coupled x to rf_out and left a floor of about 6.4 dB of gain however far vctl fell, so the well now sits on vdd. The tables' narrow reference fingers (1 um) put Mctl's weak-inversion current a factor of 2 low at ff, so the tables now use 4 um fingers. L1's DC drop, which M1's current keeps up, comes off M2's VSG and cut M2's current by a third at the low end at ss.

## The models along the accepted axes

`make axes` (`flow/axes.tcl`, outside CI) sizes the default specification and every specification of `tests/cases` in its own folder and runs the benches of `make op` on each: the operating point, the AC response, the noise terms, the one-tone P1dB at tt, ss and ff, and the gain-control sweep. Besides the four `spec_*` cases that signoff also draws, seven `axis_*` cases each change one figure of the default along the range that the sizer accepts: the load (100 and 400 fF), the pads (300 fF at rf_in and rf_src), the band centre (2.40 and 2.50 GHz, with the band 80 MHz wide around it) and the current (3 and 10 mA). Every case takes the reference's spread from the default's lna_bias table. The table below is `build/axes/table.md` of one `make -j3 axes` run on the committed sizer and benches (about 13 minutes on three cores, each case's gm/ID tables built on one worker, while other runs shared the machine). The P1dB column gives the transient's figure; its difference is the transient less the model, worst of tt, ss and ff, held to 1.5 dB; the span gap is the model's range less the sweep's at vctl_min, held to 1 dB; f0 is held to 5 %.

| specification | f0 worst (%) | P1dB tt / ss / ff simulated (dBm) | P1dB worst difference (dB) | limiting node tt / ss / ff | span gap worst (dB) | op, noise | held |
|---|---|---|---|---|---|---|---|
| ism24 | 0.53 at ss, pass | -16.38 / -16.12 / -16.86 | -1.24 at ss, pass | rf_out / rf_out / rf_out | -0.58 at tt, pass | pass | yes |
| spec_current14 | 1.10 at ff, pass | -13.89 / -13.16 / -14.57 | +1.29 at tt, pass | rf_out / rf_out / rf_out | -0.37 at tt, pass | pass | yes |
| spec_current4 | 0.49 at ff, pass | -12.96 / -12.83 / -13.71 | -2.56 at ss, fail | rf_out / rf_out / rf_out | +0.91 at ff, pass | op fails: i_m2_ma 0.6560 at tt (0.775 +/- 10 %) | miss: op, p1db |
| spec_load600 | 0.22 at ff, pass | -9.16 / -9.79 / -9.19 | -2.11 at ss, fail | rf_out / d1 / input | +0.85 at ff, pass | pass | miss: p1db |
| spec_pad0 | 0.51 at ff, pass | -15.51 / -15.13 / -16.11 | -0.87 at ss, pass | rf_out / rf_out / rf_out | +1.04 at ff, fail | pass | miss: span |
| axis_centre240 | 0.48 at ss, pass | -16.31 / -16.20 / -16.75 | -1.14 at ss, pass | rf_out / rf_out / rf_out | -0.57 at tt, pass | pass | yes |
| axis_centre250 | 0.52 at ss, pass | -16.23 / -15.86 / -16.87 | -1.39 at ss, pass | rf_out / rf_out / rf_out | -0.25 at tt, pass | pass | yes |
| axis_current10 | 0.41 at ff, pass | -15.57 / -15.33 / -15.82 | +0.90 at ff, pass | rf_out / rf_out / rf_out | -0.61 at tt, pass | pass | yes |
| axis_current3 | 0.88 at ss, pass | -15.88 / -17.54 / -15.27 | -3.76 at ss, fail | input / input / input | +0.87 at ff, pass | op fails: i_m2_ma 0.5112 at tt (0.578 +/- 10 %) | miss: op, p1db |
| axis_load100 | 0.57 at ss, pass | -16.09 / -15.73 / -16.63 | -1.23 at ss, pass | rf_out / rf_out / rf_out | -0.56 at tt, pass | pass | yes |
| axis_load400 | 0.29 at ss, pass | -15.19 / -15.88 / -15.20 | -2.08 at ss, fail | rf_out / rf_out / rf_out | +0.91 at ff, pass | pass | miss: p1db |
| axis_pads300 | 0.69 at ff, pass | -13.48 / -12.87 / -14.46 | -1.09 at ss, pass | rf_out / rf_out / rf_out | +0.31 at ff, pass | pass | yes |

Seven of the twelve hold every check (the default, spec_current14, axis_centre240, axis_centre250, axis_current10, axis_load100 and axis_pads300), where four did before the junctions, the overlaps and M1's clip went in. The misses, with their figures above, are listed under litlna:case:p1db_model, litlna:case:span_axes and litlna:case:m2_current_axes in `signoff/pending`:

- **P1dB.** The model misses by more than 1.5 dB on four sizings, each time at ss and each time optimistic (the transient under the model): by 2.56 dB on spec_current4, 2.11 dB on spec_load600, 3.76 dB on axis_current3 and 2.08 dB on axis_load400. At tt and ff every sizing holds within 1.5 dB, and at ss the model is optimistic on eleven of the twelve (by 0.37 to 3.76 dB; pessimistic by 0.64 dB on spec_current14). A transient of the default at ss with the nodes saved (a copy of the P1dB deck, not kept) shows why: at -16 dBm, about its P1dB, M1's gate rises 0.75 V over its drain at the peak, past the threshold, while M2 keeps 0.30 V across it, so at ss M1's triode sets the compression, and it does so more softly and earlier than the one-sided clip at M1's VDSAT margin that the model takes. One attempt took M1's VDSAT in that clip as 1.6 or 2.0 / (gm/ID) in place of 1.2 / (gm/ID), evaluated on the same twelve sizings at ss (tt and ff do not move; a study script on `lit::size::corner_model` and `lit::size::p1db`, not kept). At 1.6 the misses are spec_current14 (+2.16 dB), spec_current4 (-2.05 dB) and axis_current3 (-3.29 dB), with axis_load400 at -1.50 dB; at 2.0 spec_current14 (+6.50 dB), axis_current10 (+2.25 dB) and axis_current3 (-2.69 dB). No factor holds the high-current and the low-current cases together, so it was not kept, and a sizer with it would have picked other sizings. axis_current3 is limited in the model by M1's current (the input limit) and still sits 2.7 dB or more under it at ss: at 3 mA the compression comes earlier than any of the three clips.
- **Span.** The span model misses on one sizing, spec_pad0, by 1.04 dB at ff, just past the bound, each time optimistic. On the other eleven it holds within 0.91 dB. Before the junctions went in it missed on six, and before the gm/ID tables had rows at VDS 0.1 and 0.2 V on eight.
- **M2's current.** On spec_current4 and axis_current3, M2 carries 15 and 12 % less than the sizing's nominal at tt (the op bench holds it to 10 %). The sizing's nominal is the mirror ratio times M2r's current, while M2 sees L1's DC drop on its VSG and another VDS than M2r; which of the two costs the most was not run apart. spec_load600 and spec_current14, which missed here before, now hold.

The table before this one (the sizer before the junctions, with lna_bias's table and the new VDS rows) held four of twelve, with P1dB misses from -2.23 to +4.19 dB and span misses on six; the first run, before lna_bias's table, held four as well. An earlier study, before the benches took their frequencies from the specification, added M2's cut-off on x's downward swing as a third bound, with a fitted share of M2's overdrive; no factor brought six sizings within 1.5 dB (the best left 3.9 dB), and a second study over 13 sizings with four fitted factors left 2.63 dB. Neither was kept.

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
| 8 | the reference's spread from lna_bias's table, sized in turn with the cell; gm/ID rows at VDS 0.1 and 0.2 V; lna_bias's unit kept near 3 uA | 2.71 / 3.78 / 1.78 dB | every row above; committed until the next |
| 9 | junctions as drawn in the schematics and the tables' reference device, the overlaps in the tables, M1's Cgd against d1 in the input network, M1 leaving saturation in the swing model | 2.06 / 2.75 / 1.42 dB | every row above; the committed sizing |

Attempts 1 to 6 were made with `tclsh flow/size.tcl` and the benches of `make op` on the sizer as it stood during this step; their sizings were not committed. Attempt 7 (M1 24 x 4 um at gm/ID 11, split 0.8, current gain 3.75) was committed until attempt 8 (M1 30 x 4 um at gm/ID 12, split 0.8, current gain 3.5), which took the real reference's spread and cost 0.1 dB of NF at ss. Attempt 9 (M1 38 x 4 um at gm/ID 13, split 0.8, current gain 4.5) is the committed sizing; its figures are those of `make op` above. With the junctions and overlaps in, the model's band centre and gain moved onto the schematic's, and the swing model needed M1's own clip to stay within 1.5 dB of the transient at ss (Method, item 8); the sizer then found a larger M1 at a higher current gain, whose NF at ss is 1.0 dB lower. Attempts 5 to 7 changed the model only, and each let the sizer pick a different current gain. From attempt 3 on, the sizer was limited by P1dB at the hot low-resistor crossings, where the current is about 1.5 times typical and vdd 1.14 V: the next current gain up puts ff_hot under the bound of -18.5 dBm (attempt 9 predicts -18.46 dBm there and -18.44 dBm at ss_reslow). The NF at ss is 1.25 dB inside the row on the schematic in attempt 9 (0.22 dB in attempt 8). The review's extraction with wire resistance added 1.4 to 1.9 dB to the earlier sizing, so the RF layout step decides the row.
