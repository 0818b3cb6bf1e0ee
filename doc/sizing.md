# Sizing of the folded-cascode LNA

`lit::size` turns `specs/ism24.tcl` and the gm/ID tables into `build/size/lna.tcl`, which holds the device sizes that `lit::netlist` and the layout read, the package and tank values, and the model's figures for every corner of the specification. The model is the one below. It sizes the block and predicts each corner, and simulation checks it. None of its figures is a pass mark.

## Method

1. **Current split.** Every branch is a multiple of the bias cell's reference. Until that cell exists, the specification states its spread as a ΔVEB/R reference, I ∝ T / R(T), with a resistor coefficient of -2.3e-3 per K and corner factors of 1.1 and 0.9. That gives x1.25 at ss, x0.75 at ff and x1.53 at the hot low-resistor crossings. The typical total is held to 6 mA / (1.53 x 1.05), with 5 % for mismatch, and M1 and M2 get equal shares after the replica (1/K), M1's mirror (1/N) and 0.1 mA for the bias core.
2. **M1 and Cex.** For each gm/ID of M1 from 5 to 16, the width follows from the table's current density (fingers of 4 um, an even count). The current gain gm / (w0 Ct) from the input to M1's drain is the largest that keeps the peak drain current of M1 and M2 at -20 dBm under 0.6 of their DC current at every signed-off corner. This sets Ct, and Cex = Ct - Cgg.
3. **Input match.** The model carries the pad and routing capacitance at rf_in and rf_src, Cb = 3 Ct, and Lg and Ls with the loss of their stated Q. Ls is the first value from 0.1 to 12 nH at which Re(Zin) = 50 ohm once Lg has tuned out the reactance, and Lg must come out positive.
4. **Headroom.** At every corner, crossings included, M1 must keep 50 mV over VDSAT under the cascode (vdd - VGS - 1.2 / (gm/ID)), and Mcap must keep 50 mV under M2r and Mctl.
5. **Tanks.** L1 and L2 are the spirals for which the MIM capacitor is 30 % of the resonance capacitance at 2.44 GHz, after the device capacitance, the 150 fF load and the spiral's own capacitance at its hot end. Each spiral comes from `lit::spiral` (see [spirals.md](spirals.md)), as the best Q at f0 of met5 and of met4+met5, and the tank is tuned on the winding's parallel equivalent L (1 + 1 / Q^2). At every corner the model uses the spiral's resistance at that corner's resistor setting and temperature, with its underpass capacitance and substrate branch.
6. **M2 and the replica.** M2 runs at gm/ID = 6, with K = 10 and an even finger count for M2r. Mcap is 8 times the bias cell's 4/0.5 um reference device, and Mctl is as wide as Mcap.
7. **Noise.** The noise factor sums the source, the Lg and Ls losses, R_G, M1's drain noise (the table's noise current density, fed back through the degeneration), the interstage tank, M2 and the output tank, each referred through the same small-signal network. The tanks' noise is that of every loss in them, the winding and the substrate branch included. Gate-induced noise and M1c are left out.
8. Among the gm/ID values of M1 that pass, the sizer keeps the one with the least NF at tt.

The sizer refuses a specification for which no M1 bias gives a match, holds the peak-current and headroom bounds, finds a spiral for both tanks within the spiral bounds, or keeps the supply current under its limit at every corner, and it refuses a predicted gain under the gain row. A predicted NF or S11 past its row is written to the sizing file and printed as a predicted miss.

## Hand check at tt

These are the thesis's own equations for the inductively degenerated input (*The Design of Low-Voltage High Frequency CMOS Low Noise Amplifiers for Future Wireless Applications*, section 2.3), worked for the default specification, beside the sizer's numbers from `make size`.

| Quantity | Hand | Sizer |
|---|---|---|
| worst spread, ff_hot | (358.15 / 300.15) / (0.9 x 0.8666) = 1.530 | 1.530 |
| branch current, N = 26, K = 10 | (3.735 - 0.1) / (2 + 0.1 + 1/26) = 1.700 mA | 1.700 mA |
| Ct from gm = 10.9 x 1.70 mA and a current gain of 1.73 | 18.5 mS / (1.73 x 1.533e10) = 0.70 pF | 0.70 pF (Cex 0.62 pF and Cgg) |
| Ls without the pad, Rs Ct / gm | 1.9 nH | |
| Lg without the pad, 1 / (w0^2 Ct Cb / (Ct + Cb)) - Ls | 6.2 nH | |
| Ls and Lg with 350 fF at rf_in, 330 fF at rf_src and the losses of Lg and Ls | Re Zin = 50.0 ohm at Ls = 2.99 nH, Lg = 4.67 nH | Ls = 2.99 nH, Lg = 4.67 nH |
| peak drain current at -20 dBm | 1.73 x sqrt(2 x 10 uW / 103 ohm) = 0.76 mA | ratio 0.60 of 1.27 mA at ff |
| L1 at a MIM share of 0.3 | L1 = 5.96 nH at Q = 5.05 is 6.06 nH in parallel form, C1 = 0.3 / (w0^2 6.06 nH) = 0.211 pF | 10.17 um square, 0.213 pF |
| L2 | L2 = 18.24 nH at Q = 3.03 is 18.89 nH in parallel form, C2 = 0.3 / (w0^2 18.89 nH) = 67.6 fF | 5.65 um square, 67.3 fF |
| tank impedances, winding (w0 L)^2 / R + R in parallel with the substrate branch Rsub + Xc^2 / Rsub | L1: 734 ohm and 1.45 kohm, 488 ohm; L2: 1.53 kohm and 2.23 kohm, 907 ohm | |
| share of the signal current into M2, gm2 = 6 x 1.70 mA | 488 / (488 + 98) = 0.83 | |
| gain, 2 Gm x share x Rp2 with Gm = 0.73 mA / 63.2 mV | 2 x 11.5 mS x 0.83 x 907 ohm = 24.8 dB | 24.8 dB |

With the pads, the hand value of Zin is worked outwards from the source of M1. Ls (2.99 nH with 2.29 ohm of loss at Q = 20) in parallel with the 330 fF at rf_src gives 3.88 + j59.6 ohm, so Ls looks like 3.89 nH. The core, Cb, Ct and that source impedance fed back by gm, is then 107.0 - j71.7 ohm, and with the 350 fF at rf_in in parallel it becomes 47.6 - j71.5 ohm. Lg = 71.5 ohm / w0 = 4.67 nH cancels the reactance, and its own loss at Q = 30 (2.38 ohm) brings Re(Zin) to 50.0 ohm. For the gain, the 10 uW of a -20 dBm source, less the 4.8 % that Lg's loss takes, flows through the core's 107 ohm as 0.42 mA peak, and the current gain of 1.73 makes that 0.73 mA at M1's drain.

`tests/size.test` holds the sizer's Ls and Lg at tt to these hand figures within 2 %, and the sized match to Re(Zin) = 50 ohm within 0.05 ohm. It also holds the model to closed forms on an ideal input stage: Zin = 50 ohm and Gm = gm / (2 Rs w0 Ct) at resonance, Ls and Lg from Re(Zin) = Ls w0 / Qs + gm Ls / Ct + w0 Lg / Qg = 50 ohm, and M1's drain noise reaching the output halved.

## Simulation against the prediction

`tclsh benches/run_ac.tcl tt ss ff` (the second half of `make op`) simulates the sized schematic with the spirals as the `inductor` subcircuit of `models/inductor.spice`, with each corner's resistance, Lg and Ls with their loss, the pads and the 150 fF load. The source resistor is held at 290 K. These figures are from that run on the committed sizing.

| Corner | f0 simulated | f0 predicted | gain simulated | gain predicted | NF simulated | NF predicted |
|---|---|---|---|---|---|---|
| tt | 2.482 GHz | 2.444 GHz | 23.4 dB | 24.8 dB | 4.66 dB | 5.18 dB |
| ss | 2.420 GHz | 2.364 GHz | 21.3 dB | 22.2 dB | 5.87 dB | 6.80 dB |
| ff | 2.546 GHz | 2.516 GHz | 25.2 dB | 27.0 dB | 3.36 dB | 3.70 dB |

The band centre lands within 2.4 % of the prediction at all three corners (the worst is ss), inside the 5 % of the f0_prediction row, but simulation sits 1.2 to 2.4 % above the model at every corner. The tanks now carry little capacitance of their own, so the devices' capacitance counts for more of the tuning, and the model takes M2's whole Cgg at node x and no drain junction at rf_out. The model's gain is 0.9 to 1.8 dB high, and its NF is 0.3 to 0.9 dB high. S11 is -15.9 dB at 2.40 GHz and -17.6 dB at 2.48 GHz at tt in simulation, where the model has an exact match. NF is NF_max over the band.

The NF row is not met. With the spirals' real Q (5.0 and 3.0 where the stand-in had 8), simulation gives 4.66 dB at tt and 5.87 dB at ss against the 4 dB limit, and the sizer predicts the miss. Before the spiral model the same bench gave 4.21 and 5.13 dB. The noise is set by the current gain, which the peak-current bound holds down, and by the low Q of the 18 nH output spiral. The sizer repair takes both up, and the row stays on the pending list.
