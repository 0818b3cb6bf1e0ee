# lna_amp: hand sizing and operating point

`lna_amp` holds every transistor and capacitor of the amplifier. The spirals L1 (vdd to x) and L2 (rf_out to vss), the package parts Lg and Ls and the bias cell are outside it. The sizes live in `layout/lna_amp_sizes.tcl`, which both the layout (`layout/lna_amp.tcl`) and the schematic writer (`schematic/write_lna_amp.tcl`) read, so the sizer can later replace the file.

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

| Part | Device | Size | Role |
|---|---|---|---|
| M1 | nfet_01v8 | 32 x 4 / 0.15 um | input device, poly and met1 gate bars at both ends of every finger |
| M1c | nfet_01v8 | 32 x 4 / 0.15 um | cascode, gate on vdd, stacked on M1 with shared drain straps |
| M2 | pfet_01v8_lvt | 40 x 4 / 0.35 um | common gate, n-well and guard ring on x |
| M2r | pfet_01v8_lvt | 4 x 4 / 0.35 um | diode replica of M2 (K = 10) |
| Mctl | nfet_01v8 | 4 x 4 / 0.15 um | gain-control device, gate on vctl |
| Mcap | nfet_01v8 | 4 x 4 / 0.5 um | caps the replica at 4 x the reference (4 / 0.5 um diode) |
| Cb | cap_mim_m3_1 | 2 x 25 x 25 um, 2.5 pF | DC block |
| Cex | cap_mim_m3_1 | 20 x 20 um, 0.8 pF | gate-source capacitor |
| C1 | cap_mim_m3_1 | 22 x 22 um, 0.99 pF | interstage tank, x to vdd |
| C2 | cap_mim_m3_1 | 11.6 x 11.6 um, 0.28 pF | output tank, rf_out to vss |
| Cg2 | cap_mim_m3_1 | 30 x 30 um, 1.8 pF | RF ground at the gate of M2 |
| R_G | res_xhigh_po_0p35 | 3.5 um, 21 kohm | gate choke |

Every MOSFET sits in its own guard ring. The two PMOS devices are the low-threshold flavour because a pfet_01v8 replica leaves Mcap out of saturation at ss, -40 C and 1.14 V (figures below), and its minimum length is 0.35 um. M2's 0.3 pF of gate capacitance lands on node x, where C1 absorbs it.

## Hand calculation

We split the budget for a reference that moves by x0.72 to x1.25 over the signed-off corners and up to x1.52 at the worst crossing, with every branch a fixed multiple of it. The typical total has to stay under 6.0 mA / 1.52, about 3.9 mA, before mismatch.

| Branch | tt | x1.25 (ss) | x1.52 (crossing) |
|---|---|---|---|
| M1 and M1c | 1.80 mA | 2.25 mA | 2.74 mA |
| M2 at vctl = vdd | 1.60 mA | 2.00 mA | 2.43 mA |
| replica, 10 x less than M2 | 0.16 mA | 0.20 mA | 0.24 mA |
| M1 and Mcap references | 0.10 mA | 0.12 mA | 0.15 mA |
| total | 3.66 mA | 4.57 mA | 5.56 mA |

The M1 reference in the bench is a one-finger copy of M1 under a one-finger copy of M1c, so the two see the same VDS and the mirror ratio is the finger count (32).

The input follows the inductively degenerated match with Cex in parallel with Cgs. At the tt operating point M1 has gm = 22.9 mS and Cgg = 96 fF, so Ct = Cgg + Cex = 0.91 pF and the current gain from the input to M1's drain is gm / (w0 Ct) = 1.64 at 2.44 GHz. Then:

- Re(Zin) = gm Ls / Ct gives Ls = 50 ohm x 0.91 pF / 22.9 mS = 2.0 nH, and the bench uses 2.2 nH.
- Cb in series with Ct leaves 0.67 pF, so Lg + Ls = 1 / (w0^2 x 0.67 pF) = 6.3 nH and Lg = 4.1 nH. The bench uses 4.4 nH, the extra covering Cgd and the wiring.
- At -20 dBm the matched input carries 0.632 mA peak, and M1 passes 1.04 mA peak. That is 0.57 of M1's DC current and 0.63 of M2's at tt, but 0.80 and 0.78 at ff with the reference at x0.72, which is over the sizer's 0.6 bound. The p1db bench of the benches step decides whether the current gain has to come down.
- The interstage tank with L1 = 3 nH at Q = 8 has 368 ohm at resonance, against 1/gm2 = 115 ohm (gm2 = 8.7 mS), so about 76 % of the signal current reaches M2.
- With L2 = 10 nH at Q = 8 (1.2 kohm) the voltage gain from half the source EMF is about 2 x 16.4 mS x 0.76 x 1.2 kohm, or 30 dB, before the losses that the benches will show.

The tank and package values (L1, L2, their Q, Lg, Ls) are the stand-ins that the operating-point bench uses. C1, C2, Cex, Lg and Ls were set in exploratory AC runs with ideal inductors that are not kept in the repository. The benches and the sizer of the later steps measure and replace them.

## Operating point

`make op` runs `benches/run_op.tcl`, which fills `benches/lna_amp_op.sp` for each corner of `benches/lna_amp_op.corners` and runs ngspice once per corner. The ideal references are scaled by the corner's `iscale` to stand in for the bias cell's spread, vctl is at vdd, and the tanks are ideal inductors with their series loss. These figures are from that run on the committed sizes.

| Corner | idd | M1 | M2 | replica | v(x) | v(d1) | v(vg2) | v(nc) | M1 margin | Mcap margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.20 V | 3.73 mA | 1.83 mA | 1.65 mA | 0.150 mA | 1.180 V | 0.362 V | 0.539 V | 0.351 V | 0.257 V | 0.181 V |
| ss, 85 C, 1.14 V, x1.25 | 4.51 mA | 2.34 mA | 1.86 mA | 0.182 mA | 1.116 V | 0.274 V | 0.417 V | 0.273 V | 0.132 V | 0.049 V |
| ff, -40 C, 1.26 V, x0.72 | 2.81 mA | 1.30 mA | 1.33 mA | 0.108 mA | 1.245 V | 0.462 V | 0.661 V | 0.436 V | 0.398 V | 0.322 V |
| ss, -40 C, 1.14 V, x1.00 | 3.60 mA | 1.90 mA | 1.47 mA | 0.146 mA | 1.121 V | 0.248 V | 0.322 V | 0.231 V | 0.153 V | 0.095 V |
| ss, 85 C, 1.14 V, res low, x1.52 | 5.33 mA | 2.84 mA | 2.13 mA | 0.215 mA | 1.111 V | 0.258 V | 0.381 V | 0.254 V | 0.105 V | 0.011 V |

A margin is VDS minus the model's VDSAT. At tt, M1 draws 1.83 mA against the hand value of 1.80 mA (+1.6 %) and M2 1.65 mA against 1.60 mA (+3.4 %, channel-length modulation, because M2 sees about 1.2 V and its replica 0.66 V). `benches/run_op.tcl` fails when either is more than 10 % off, when idd passes 6.0 mA at any corner, or when a margin of M1, M1c or Mcap is not positive.

M1's drain sits at 0.25 to 0.46 V at every corner, held by the cascode, which is the DC half of the first review finding. The gain-dependent half is the gainctl bench's job.

Two cases from the second review were run here. With pfet_01v8 (L = 0.15 um) for M2 and M2r, the same bench at ss, -40 C, 1.14 V gives v(nc) = 0.080 V, a Mcap margin of -0.055 V and 0.91 mA in M2, where the lvt devices give +0.095 V and 1.47 mA. At the supply crossing the total is 5.33 mA. At ss and at that crossing M2 falls short of x1.25 and x1.52 of its typical current, because Mcap leaves only 11 to 49 mV of margin there. The margin is positive, but mismatch is not simulated yet.
