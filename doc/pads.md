# Pads of the LNA

Two pins of the LNA are bonded: rf_in, the RF input, and rf_src, the source of M1. rf_in sits at 0 V DC through Lg and the source, and reaches M1's gate through Cb. rf_src is bonded to package ground by the bond wire that forms Ls (about 3 nH), so it is at ground for DC. The sizer and every bench see the capacitance of each pin to ground as two lines of `specs/ism24.tcl`: `pad` (pad metal and ESD) and `routing` (everything on chip between the pad and the devices). This note works out both from the kit's files. `tclsh doc/pads.tcl` computes every figure, prints it and writes the tables under [Figures](#figures).

## Bond pad

Both pins use the same pad: a 60 um square glass opening in a met5 plate 65.4 um square, with no other metal under it.

The kit sets no least pad size. Its rules for the pad layer (*SkyWater SKY130 PDK documentation*, Periphery Rules, section pad) are only pad.2, a spacing of 1.27 um between openings, and pad.3, a largest area for a pad that is not top metal. The KLayout and Magic decks of the kit check pad.2 only. We therefore take the size from the kit's own bonding cell, `sky130_ef_io__bare_pad`, which opens 60 um by 70 um of glass, carries met5 2.7 um past the opening on every side and has a met4 ring on via4 under the rim. We keep its 60 um side and its 2.7 um enclosure and make the pad square. The opening must still be agreed with the assembly house for the wire and ball it uses.

Nothing is drawn under the pad, neither the met4 ring nor a shield. met5 over field has the least capacitance to substrate in the kit (6.32 aF/um^2 against 8.42 for met4), and a grounded met4 shield would add the met5-to-met4 overlap of 68.33 aF/um^2, close to 290 fF on this pad. The price is that the pad couples to the lossy substrate, but only through its own 37 fF.

## ESD

### rf_in

rf_in is a package pin and is the only path by which a discharge reaches M1's gate, through Cb, so it is protected by two diodes at the pad:

| Diode | Device | Connection | Bias in operation |
|---|---|---|---|
| to vss | sky130_fd_pr__diode_pw2nd_05v5 | n+ on rf_in, p-well on vss | 0 V |
| to vdd | sky130_fd_pr__diode_pd2nw_05v5 | p+ on rf_in, n-well on vdd | reversed by vdd |

These are the plain 1.8 V diodes that Magic extracts (`ndiode` and `pdiode` in the kit's tech file), so LVS closes on them. The model file also has `_esd` wrappers of the same junctions, but Magic has no device for them.

A negative zap to vss is taken by the pw2nd diode in forward. A positive zap goes forward through the pd2nw diode into vdd and then through the chip's supply clamp to vss. That clamp is not part of this block, and rf_in is only protected once it exists.

The target is 1 kV HBM, a peak of 0.67 A through the 1.5 kohm of the model. The kit gives no current that its diodes carry per um of junction edge, in its documentation or its files. We assume 10 mA/um in forward, which is at the low end of published figures for STI-bounded diodes and must be checked by TLP on silicon. Each diode is one n+ (or p+) stripe 1 um wide, and the script takes the least whole length whose edge carries the peak current. That is 33 um (68 um of edge, 1020 V). A 32 um stripe would give 66 um of edge and 990 V.

The capacitance of each diode is the model's junction capacitance at its bias and temperature, C = A cj(T) (1 + V / pb(T))^-mj + P cjsw(T) (1 + V / php(T))^-mjsw, with the model's linear temperature terms (tlevc = 1: cj and cjsw scale by cta and ctp, pb and php fall by tpb and tphp per K from tref = 30 C). cj follows the process corner through `sw_nsd_pw_cj` and `sw_psd_nw_cj` of the corner's parameter file, and cjsw through their `sw_func_` ratios. The n-well of the pd2nw diode is on vdd, so its well capacitance is not on rf_in.

The script checks these hand figures with ngspice. At every signed-off corner it writes `build/pads/CORNER/esd.sp`, which drives each diode from its own AC source at its bias with the kit's model header of the corner, and reads C = -Im(I) / w at 2.44 GHz. The two agree within 0.4 %. ngspice evaluates the temperature terms from its own TNOM of 27 C and not from the model's tref of 30 C, which accounts for the gap (the hand figure keeps the model card's tref).

Note that Cb passes the clamped pad voltage to M1's gate almost undivided. The clamp voltage at the ESD current is not worked out here, because the diode models are not fitted at those currents.

### rf_src

rf_src has no ESD device. After assembly it is not a package pin. It is bonded to package ground, the same DC node as vss, and a zap between any two package pins reaches the die through the ground bond wires rather than through rf_src. rf_src then sits at most the drop of its own bond wire away from ground, and M1's source diffusion is itself an n+ to p-well junction to vss. Before the bond wire is placed (sort, dicing and die attach) the bare pad is exposed only to handling under ESD control, and during that time it is protected by the same source junction in forward and by its breakdown in reverse. An added diode would sit in parallel with Ls with both ends at 0 V and would add capacitance for no path that the bond wire does not already give.

## Routing

The wire from each pad to the core is estimated as met5, 100 um long, from the pad edge past the ESD stripes to the edge of `lna_amp`, where it drops to the met3 pin on a met3 landing as wide as the wire. rf_in is 10 um wide (0.28 ohm in series with the input at the kit's met5 sheet resistance). rf_src is 20 um wide, because its inductance and resistance add to Ls.

The kit's MIM model is a bare capacitor with no bottom-plate parasitic, yet the met3 bottom plates of Cb (on rf_in) and of Cex (on rf_src) face the substrate. The script adds them to the routing of their pin at their drawn size from the committed schematic. The generator's met3 enclosure of the top plate is left out, so this part is slightly low.

## Figures

All figures below are from `tclsh doc/pads.tcl`. Metal capacitances use the nominal area and fringe values of Magic's extraction rules (read through `lit::spiral::kit`) and are the same at every corner. The value for the specification is the largest signed-off corner rounded up to the next 5 fF. The routing figures include the bottom plates of Cb and Cex, which follow the sizing, so the specification keeps 40 fF at both pins, at or above the figure worked out for the committed sizing.

<!-- pad tables: written by doc/pads.tcl from the kit's files; do not edit -->
| Pin | Part | Construction | tt fF | ss fF | ff fF | Source |
|---|---|---|---|---|---|---|
| rf_in | pad metal | met5 65.4 um square, nothing under it | 37.2 | 37.2 | 37.2 | met5 area and fringe rules of Magic's sky130A tech file |
| rf_in | ESD to vss | sky130_fd_pr__diode_pw2nd_05v5, 1 x 33 um stripe, 0 V | 46.9 | 56.2 | 37.3 | junction parameters of the kit's diode model |
| rf_in | ESD to vdd | sky130_fd_pr__diode_pd2nw_05v5, 1 x 33 um stripe, reversed by vdd | 22.1 | 24.2 | 19.6 | junction parameters of the kit's diode model |
| rf_in | pad total |  | 106.2 | 117.6 | 94.1 |  |
| rf_in | wire | met5 100 x 10 um | 14.9 | 14.9 | 14.9 | met5 area and fringe rules |
| rf_in | landing | met3 10 um square | 2.9 | 2.9 | 2.9 | met3 area and fringe rules |
| rf_in | MIM bottom plates | met3 bottom plates of the MIM capacitors on rf_in, drawn size | 12.0 | 12.0 | 12.0 | met3 area and fringe rules, sizes of the committed schematic |
| rf_in | routing total |  | 29.8 | 29.8 | 29.8 |  |
| rf_src | pad metal | met5 65.4 um square, nothing under it | 37.2 | 37.2 | 37.2 | met5 area and fringe rules of Magic's sky130A tech file |
| rf_src | ESD | none | 0.0 | 0.0 | 0.0 |  |
| rf_src | pad total |  | 37.2 | 37.2 | 37.2 |  |
| rf_src | wire | met5 100 x 20 um | 22.0 | 22.0 | 22.0 | met5 area and fringe rules |
| rf_src | landing | met3 20 um square | 8.2 | 8.2 | 8.2 | met3 area and fringe rules |
| rf_src | MIM bottom plates | met3 bottom plates of the MIM capacitors on rf_src, drawn size | 4.2 | 4.2 | 4.2 | met3 area and fringe rules, sizes of the committed schematic |
| rf_src | routing total |  | 34.4 | 34.4 | 34.4 |  |

| Specification line | In the specification | Worked out here | Composition |
|---|---|---|---|
| pad rf_in | 120 fF | 120 fF | pad metal and both diodes at ss, 117.6 fF |
| pad rf_src | 40 fF | 40 fF | pad metal, 37.2 fF |
| routing rf_in | 40 fF | 30 fF | wire, landing and Cb's bottom plates, 29.8 fF |
| routing rf_src | 40 fF | 35 fF | wire, landing and Cex's bottom plate, 34.4 fF |

| Corner | process, vdd, temperature | to vss, model card | to vss, ngspice | to vdd, model card | to vdd, ngspice |
|---|---|---|---|---|---|
| tt | tt, 1.20 V, 27 C | 46.89 fF | 47.00 fF | 22.10 fF | 22.13 fF |
| ss | ss, 1.14 V, 85 C | 56.19 fF | 56.31 fF | 24.23 fF | 24.24 fF |
| ff | ff, 1.26 V, -40 C | 37.27 fF | 37.36 fF | 19.60 fF | 19.64 fF |
<!-- end of the pad tables -->

## Hand check

| Figure | Hand | Script |
|---|---|---|
| pad metal | 65.4^2 x 6.32 aF + 4 x 65.4 x 38.85 aF = 27.03 + 10.16 = 37.19 fF | 37.2 fF |
| pw2nd diode at tt, 0 V, 27 C | 33 x 1.35 fF x (1 + 0.000792 x (27 - 30)) + 68 x 36.0 aF = 44.44 + 2.45 = 46.89 fF | 46.9 fF (ngspice 47.00 fF) |
| rf_in wire | 100 x 10 x 6.32 aF + 220 x 38.85 aF = 6.32 + 8.55 = 14.87 fF | 14.9 fF |

`tests/pads.test` holds the script's pad metal and the pw2nd diode at tt to the first two hand figures within 1 %, and the ngspice check at tt to the hand figures within 1 %.

## Open points

Magic's tech file also holds extraction sets for the capacitance corners (`grep -n 'allm5 metal5' $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`). In the high set met5 has 7.76 aF/um^2 and 44.91 aF/um, which raise the pad metal from 37.2 to 44.9 fF. `lit::spiral::kit` reads only the nominal set, so the figures here and the spirals' model both use nominal metal at every corner. With the high set at ss, pad rf_in would be 125.4 fF.

The lengths and widths of the routing are estimates until the top level with the pads is drawn, and the 10 mA/um of the ESD stripes is an assumption of this project.
