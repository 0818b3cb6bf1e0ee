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
| M1 | nfet_01v8 | 26 x 4 / 0.15 um | input device, poly and met1 gate bars at both ends of every finger |
| M1c | nfet_01v8 | 26 x 4 / 0.15 um | cascode, gate on vdd, stacked on M1 with shared drain straps |
| M2 | pfet_01v8_lvt | 60 x 4 / 0.35 um | common gate, n-well and guard ring on x |
| M2r | pfet_01v8_lvt | 6 x 4 / 0.35 um | diode replica of M2 (K = 10) |
| Mctl | nfet_01v8 | 8 x 4 / 0.15 um | gain-control device, gate on vctl |
| Mcap | nfet_01v8 | 8 x 4 / 0.5 um | caps the replica current at a copy of the bias cell's reference |
| Cb | cap_mim_m3_1 | 2 x 22.73 um square, 2.09 pF | DC block |
| Cex | cap_mim_m3_1 | 17.45 um square, 0.62 pF | gate-source capacitor |
| C1 | cap_mim_m3_1 | 10.13 um square, 0.211 pF | interstage tank, x to vdd |
| C2 | cap_mim_m3_1 | 5.66 um square, 0.0675 pF | output tank, rf_out to vss |
| Cg2 | cap_mim_m3_1 | 29.85 um square, 1.8 pF | RF ground at the gate of M2 |
| R_G | res_xhigh_po_0p35 | 0.35 x 3.5 um, 10 squares | gate choke |
<!-- end of the device table -->

Every MOSFET sits in its own guard ring and has an even finger count, so that both ends are sources. The two PMOS devices are the low-threshold flavour because a pfet_01v8 replica leaves Mcap out of saturation at ss, -40 C and 1.14 V, and their minimum length is 0.35 um.

## Operating point

`make op` runs `benches/run_op.tcl` (and then the AC comparison of [sizing.md](sizing.md)), which fills `benches/lna_amp_op.sp` for each corner of the specification and runs ngspice once per corner. The ideal references stand in for the bias cell and are scaled by the specification's stand-in spread, vctl is at vdd, and the tanks are the sizer's spirals as the `inductor` subcircuit of `models/inductor.spice` (see [spirals.md](spirals.md)). These figures are from that run on the committed sizing.

| Corner | idd | M1 | M2 | replica | v(x) | v(d1) | v(vg2) | v(nc) | M1 margin | Mcap margin |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.67 mA | 1.73 mA | 1.69 mA | 0.162 mA | 1.169 V | 0.352 V | 0.593 V | 0.388 V | 0.239 V | 0.257 V |
| ss | 4.30 mA | 2.21 mA | 1.78 mA | 0.202 mA | 1.090 V | 0.261 V | 0.476 V | 0.316 V | 0.110 V | 0.143 V |
| ff | 2.98 mA | 1.27 mA | 1.52 mA | 0.119 mA | 1.245 V | 0.452 V | 0.700 V | 0.466 V | 0.383 V | 0.376 V |
| sf | 3.44 mA | 1.62 mA | 1.58 mA | 0.158 mA | 1.171 V | 0.388 V | 0.475 V | 0.402 V | 0.279 V | 0.271 V |
| fs | 3.91 mA | 1.84 mA | 1.82 mA | 0.165 mA | 1.167 V | 0.316 V | 0.707 V | 0.364 V | 0.199 V | 0.232 V |
| ss_cold | 2.30 mA | 1.10 mA | 1.04 mA | 0.099 mA | 1.123 V | 0.267 V | 0.420 V | 0.291 V | 0.184 V | 0.204 V |
| ff_hot | 5.42 mA | 2.58 mA | 2.46 mA | 0.243 mA | 1.096 V | 0.323 V | 0.606 V | 0.367 V | 0.176 V | 0.186 V |
| ss_reslow | 5.32 mA | 2.69 mA | 2.25 mA | 0.244 mA | 1.097 V | 0.243 V | 0.440 V | 0.301 V | 0.080 V | 0.113 V |
| ff_reshigh | 2.43 mA | 1.04 mA | 1.24 mA | 0.098 mA | 1.242 V | 0.462 V | 0.723 V | 0.477 V | 0.399 V | 0.393 V |

A margin is VDS minus the model's VDSAT. At tt, M1 draws 1.725 mA against the sizer's 1.700 mA (+1.5 %) and M2 1.694 mA (-0.3 %). `benches/run_op.tcl` fails when either is more than 10 % off, when idd passes 6.0 mA at any corner, or when a margin of M1, M1c or Mcap is not positive. The supply current peaks at 5.42 mA at the hot, fast, low-resistor crossing, before mismatch. M1's drain sits at 0.24 to 0.46 V at every corner, held by the cascode.

## The first, hand-sized version

Before the sizer, lna_amp was sized from a one-page calculation (M1 of 32 x 4 um at 1.8 mA, M2 of 40 x 4 um at 1.6 mA). That version is commit 383755e. Its operating-point run gave 3.73 mA at tt, 1.83 mA in M1 and 1.65 mA in M2. The same bench, with pfet_01v8 (L = 0.15 um) for M2 and M2r at ss, -40 C and 1.14 V, gave v(nc) = 0.080 V and a Mcap margin of -0.055 V, where the lvt devices gave +0.095 V. That run led to the low-threshold PMOS devices that the sizer keeps.
