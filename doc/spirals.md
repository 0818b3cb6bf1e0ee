# Spiral inductors

The two tank inductors of the LNA are square spirals on the top metals. L1 feeds node x from vdd and L2 returns M2's drain current to ground at rf_out, so each has one end on AC ground. `lit::spiral` gives each spiral its geometry and a stated model, and the sizer takes both from it at every corner. The drawn cells come later, and their read-back will be held to the same model.

```
lappend auto_path tcl
package require litlna
lit::spec load specs/ism24.tcl
lit::spiral -L 3n -layers {met4 met5} -report q         ;# L, R at DC and at f0, C, Q, SRF, area
lit::spiral -L 3n -layers met5 -report geometry         ;# turns, w, s, outer size d, inner hole
lit::spiral -L 3n -layers {met4 met5} -report model -corner ss
```

## Geometry

A spiral is drawn from its outer corner inwards in met5 alone, or in met4 and met5 in parallel with via4 rows along the whole length. The inner end leaves through a met3 underpass across every turn, reached through via4 and via3 arrays at both ends. Turns come in quarter turns. For a target L, the search runs over widths from the kit's minimum upwards in 0.5 um steps to 20 um and turns from 1.5 to 10. At each pair it takes the least spacing that the kit allows at that width, and it finds the outer size that gives the target L by bisection. It keeps the spiral of best Q at f0 at the typical corner and 27 C among those that hold the specification's bounds:

| Bound | Value | Keyword |
|---|---|---|
| outer size | at most 350 um | `spiral outer` |
| inner hole | at least 0.3 of the outer size | `spiral hole` |
| self-resonance | at least 2 f0 | `spiral srf` |
| width and spacing | the kit's minimum for every layer used, and a via4 row with its enclosures | tech LEF |

## Model

| Quantity | Model |
|---|---|
| L | current-sheet expression for a square spiral, mu0 n^2 d_avg 1.27 / 2 (ln(2.07 / rho) + 0.18 rho + 0.13 rho^2), from the mean diameter d_avg and the fill ratio rho |
| L, second method | Greenhouse sum over the centre-line segments: Grover's self inductance of each bar (width plus total metal thickness) and the exact mutual inductance of every parallel pair, with the sign of their currents |
| R | sheet resistance times length over width for each layer, layers in parallel, each times t / (d (1 - exp(-t / d))) with skin depth d = sqrt(2 / (2 pi f mu0 sigma)) and sigma = 1 / (R_sheet t); plus the met3 underpass (one pitch per turn and one width), and the via4 and via3 cuts at its two ends |
| R with temperature and corner | the kit's sheet resistance at the corner's resistor setting, times 1 + tc1 (T - tref) + tc2 (T - tref)^2 |
| C to substrate | area and fringe capacitance of the lowest spiral layer, plus the underpass |
| substrate | each end's half of that capacitance in series with 2 / (A G), where A is the metal area and G the specification's substrate conductance per area |
| C across the winding | the underpass under each turn, at the overlap capacitance of met3 to the lowest spiral layer |
| Q and SRF | from the one-port at the hot end with the other end on AC ground: Q = Im Z / Re Z at f0, and SRF where Im Z turns negative |

The values of the kit are read from its files by `lit::spiral::kit`, never typed in:

| Layer | Min width | Min spacing | Thickness | Sheet resistance nom / high / low | tc1 at tref 30 C | Area and fringe C to substrate |
|---|---|---|---|---|---|---|
| met5 | 1.6 um | 1.6 um | 1.2 um | 0.0275 / 0.032 / 0.022 ohm/sq | 3.5e-3 | 6.32 aF/um^2, 38.85 aF/um |
| met4 | 0.3 um | 0.3 um (0.4 um past 3 um width) | 0.8 um | 0.046 / 0.053 / 0.039 ohm/sq | 3.424e-3 | 8.42 aF/um^2, 36.68 aF/um |
| met3 | 0.3 um | 0.3 um (0.4 um past 3 um width) | 0.8 um | 0.046 / 0.053 / 0.039 ohm/sq | 3.424e-3 | 12.37 aF/um^2, 40.99 aF/um |

Widths, spacings, thicknesses and the via resistances (via4 0.38 ohm, via3 3.41 ohm a cut at the nominal corner, with the high and low values from the kit's max and min tech LEF) come from the kit's tech LEF. Sheet resistances and temperature coefficients come from the kit's ngspice resistor models. The capacitances come from Magic's extraction rules, the same ones that will extract the drawn spirals. The overlap of met4 over met3 is 84.03 aF/um^2, and of met5 over met3 19.63 aF/um^2.

Two values are not in the kit's files and are stated in the specification with their source. The substrate conductance under a spiral is taken as 1e-7 S/um^2, the order that published physical spiral models use for a lightly doped CMOS substrate. It is an assumption of this project, so the study below shows Q at half and twice that value. The vias get no temperature coefficient, because neither the LEF nor the models give one, and they are about 2 % of R.

## Hand check of L2

L2 of the default sizing is met4+met5, w = 2.0 um, s = 1.6 um, d = 148.895 um and 10 turns. These figures are worked from the geometry and the kit's numbers above, beside the model's (`tests/spiral.test`, spiral-3.1, holds the model to them within 1 %).

| Quantity | Hand | Model |
|---|---|---|
| centre-line length | 40 segments: 40 a - 361 p with a = d - w = 146.895 um and p = w + s = 3.6 um, 4576.2 um | 4576.2 um |
| inner hole | d - 2 n w - 2 (n - 1) s = 148.895 - 40 - 28.8 = 80.1 um | 80.1 um |
| L | d_avg = 114.50 um, rho = 68.8 / 228.99 = 0.3005, 1.2566e-4 x 114.50e-6 x 0.635 x (1.9300 + 0.0541 + 0.0117) = 18.24 nH | 18.24 nH |
| sheet resistance at 27 C | met5 0.0275 x (1 - 3 x 3.5e-3) = 0.02721 ohm/sq, met4 0.046 x (1 - 3 x 3.424e-3) = 0.04553 ohm/sq | |
| R at DC | 2288 squares: 62.3 ohm in met5 and 104.2 ohm in met4, 38.97 ohm in parallel; met3 underpass 38 um over 2 um, 0.87 ohm; one via4 cut (0.38 ohm) and 25 via3 cuts (0.14 ohm) at each end, 1.03 ohm; 40.9 ohm in all | 40.87 ohm |
| C to substrate | 9152 um^2 x 8.42 aF + 9152 um of edge x 36.68 aF + underpass 0.9 fF = 77.1 + 335.7 + 0.9 = 413.7 fF | 413.7 fF |

Note that the fringe term is four fifths of the capacitance of this narrow spiral. The Greenhouse sum of the same geometry gives 17.53 nH, 3.9 % under the current-sheet value, and for L1 (met4+met5, w = 5.5 um, d = 161.52 um, 5.5 turns) it gives 5.73 nH against 5.96 nH (3.9 %). `tests/spiral.test` (spiral-3.2) holds both within 5 %, and spiral-3.3 holds the mutual inductance of two parallel bars to Grover's closed form.

## Layer study

The thesis on low-voltage LNAs from 5 to 9 GHz (*The Design of Low-Voltage High Frequency CMOS Low Noise Amplifiers for Future Wireless Applications*, section 3.2.2) found that stacking the top two metals in parallel raised Q clearly over a single layer, at the cost of capacitance to the substrate. The same comparison for this kit, at the L1 and L2 of the default sizing, is below. It is written by `make doc` (`lit::spiral::study` on the sizing), and `tests/amp.test` fails when it differs from a fresh run. C is the capacitance to substrate plus the underpass capacitance, at the typical corner and 27 C.

<!-- layer study: written by doc/tables.tcl from the sizing (make doc); do not edit -->
| Tank | Layers | w / s / d um | Turns | L nH | R DC ohm | R at f0 ohm | C fF | Q at f0 | Q at ss | SRF GHz | Area um^2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| l1 | met5 | 7.5 / 1.6 / 192.5 | 5.0 | 5.96 | 11.1 | 15.1 | 381 | 3.74 | 3.04 | 27.2 | 37068 |
| l1 | met4+met5 | 5.5 / 1.6 / 161.5 | 5.5 | 5.96 | 8.9 | 11.6 | 343 | 5.05 | 4.08 | 17.2 | 26090 |
| l2 | met5 | 2.5 / 1.6 / 159.0 | 10.0 | 18.24 | 53.8 | 72.7 | 449 | 2.23 | 1.80 | 33.1 | 25273 |
| l2 | met4+met5 | 2.0 / 1.6 / 148.9 | 10.0 | 18.24 | 40.9 | 52.9 | 417 | 3.03 | 2.47 | 20.1 | 22171 |

L1 at 5.96 nH, Q at f0 (R at f0 in ohm, C in fF, SRF in GHz) for each width and turn count that fits:

| w um | Turns | met5 | met4+met5 |
|---|---|---|---|
| 2 | 3 | 1.77 (48.9, 232, 134.0) | 2.83 (29.9, 233, 64.8) |
| 2 | 4 | 1.93 (44.9, 213, 116.1) | 3.07 (27.5, 213, 56.1) |
| 2 | 5 | 2.02 (42.9, 202, 103.8) | 3.21 (26.4, 203, 50.2) |
| 2 | 6 | 2.06 (42.0, 198, 94.8) | 3.27 (25.9, 199, 45.8) |
| 2 | 8 | 2.07 (41.8, 196, 82.1) | 3.27 (25.8, 198, 39.7) |
| 4 | 3 | 2.83 (26.9, 295, 66.7) | 4.27 (16.4, 310, 32.2) |
| 4 | 4 | 3.05 (25.1, 274, 57.8) | 4.58 (15.3, 289, 27.9) |
| 4 | 5 | 3.16 (24.3, 265, 51.7) | 4.72 (14.8, 281, 25.0) |
| 4 | 6 | 3.19 (24.0, 262, 47.2) | 4.76 (14.7, 279, 22.8) |
| 6 | 3 | 3.34 (19.3, 359, 44.1) | 4.66 (11.8, 392, 21.3) |
| 6 | 4 | 3.56 (18.2, 338, 38.2) | 4.94 (11.1, 371, 18.5) |
| 6 | 5 | 3.65 (17.8, 330, 34.2) | 5.04 (10.9, 365, 16.6) |
| 6 | 6 | 3.65 (17.8, 330, 31.2) | 5.02 (10.9, 367, 15.1) |
| 8 | 3 | 3.48 (15.4, 425, 32.7) | 4.50 (9.3, 478, 15.9) |
| 8 | 4 | 3.68 (14.6, 404, 28.4) | 4.72 (8.9, 459, 13.8) |
| 8 | 5 | 3.74 (14.4, 399, 25.4) | 4.76 (8.8, 457, 12.3) |
| 8 | 6 | 3.71 (14.5, 401, 23.2) | 4.70 (8.9, 464, 11.2) |
| 12 | 3 | 3.22 (11.3, 564, 21.3) | 3.65 (6.9, 666, 10.3) |
| 12 | 4 | 3.35 (10.9, 545, 18.5) | 3.74 (6.7, 654, 9.0) |
| 12 | 5 | 3.36 (10.8, 546, 16.5) | 3.69 (6.7, 663, 8.0) |
| 16 | 4 | 2.81 (8.9, 699, 13.4) | 2.77 (5.5, 873, 6.6) |
| 16 | 5 | 2.78 (8.9, 708, 12.0) | 2.65 (5.5, 899, 5.9) |

L2 at 18.23 nH, Q at f0 (R at f0 in ohm, C in fF, SRF in GHz) for each width and turn count that fits:

| w um | Turns | met5 | met4+met5 |
|---|---|---|---|
| 2 | 5 | 1.91 (98.1, 472, 58.8) | 2.68 (59.5, 472, 28.4) |
| 2 | 6 | 2.02 (93.2, 448, 53.7) | 2.83 (56.6, 449, 26.0) |
| 2 | 8 | 2.14 (88.3, 423, 46.6) | 2.98 (53.7, 424, 22.5) |
| 2 | 10 | 2.18 (86.8, 415, 41.7) | 3.03 (52.9, 417, 20.1) |
| 4 | 5 | 1.78 (54.5, 601, 28.5) | 2.09 (33.0, 630, 13.8) |
| 4 | 6 | 1.87 (52.3, 577, 26.1) | 2.17 (31.7, 605, 12.6) |
| 4 | 8 | 1.95 (50.4, 555, 22.6) | 2.24 (30.6, 585, 10.9) |
| 4 | 10 | 1.95 (50.3, 554, 20.2) | 2.22 (30.6, 586, 9.8) |
| 6 | 6 | 1.37 (38.0, 709, 16.5) | 1.41 (23.0, 773, 8.0) |
| 6 | 8 | 1.41 (37.1, 692, 14.3) | 1.41 (22.6, 760, 7.0) |
| 6 | 10 | 1.39 (37.5, 698, 12.8) | 1.35 (22.8, 770, 6.2) |
| 8 | 6 | 0.96 (30.5, 846, 11.4) | 0.88 (18.5, 951, 5.6) |
| 8 | 8 | 0.97 (30.1, 836, 9.9) | 0.84 (18.3, 949, 4.9) |
| 12 | 8 | 0.40 (22.8, 1145, 5.1) | 0.13 (13.9, 1369, 2.8) |

| Tank | Layers | Q at half the substrate conductance | Q as stated | Q at twice it |
|---|---|---|---|---|
| l1 | met4+met5 | 6.07 | 5.05 | 4.01 |
| l2 | met4+met5 | 3.84 | 3.03 | 2.11 |
<!-- end of the layer study -->

In SKY130 met4 and met5 together lower the winding's resistance by about 30 % for the same outline, and the extra capacitance of met4 to the substrate is small beside the fringe capacitance of the narrow turns. Q rises from 3.7 to 5.0 at L1 and from 2.2 to 3.0 at L2, while the self-resonance stays at 17 GHz and above, far over 2 f0. The sizer designs both layer sets for every tank (`spiral_layers`) and keeps the better Q at f0, which is met4+met5 for both tanks of the default specification. Q peaks at a width of 5 to 6 um for L1, and at the kit's least width for L2. There, wider turns add more substrate loss than they save in the metal. The Q of L2 stays low because 18 nH is a large inductance for this kit at 2.44 GHz. The sizing makes it that large because the 150 fF load is nearly all of the output tank's capacitance.

## In the sizer and the benches

The sizer sizes each tank so that its MIM capacitor is 30 % of the resonance capacitance at f0 after the devices' capacitance and the spiral's own hot-end capacitance. The winding resonates as its parallel equivalent L (1 + 1 / Q^2), which is 4 to 11 % above L at these Q values, so the tanks are tuned on that. At every corner the model takes the spiral's resistance at that corner's resistor setting and temperature. The sizing file lists each spiral's geometry, L, the capacitances and the substrate resistance, and its resistance at f0 for every corner.

| Spiral | L | Q at f0, tt | Q at f0, ss | R at f0, tt / ss / ff |
|---|---|---|---|---|
| L1 | 5.96 nH | 5.05 | 4.08 | 11.6 / 15.6 / 7.6 ohm |
| L2 | 18.24 nH | 3.03 | 2.47 | 52.9 / 71.9 / 34.7 ohm |

These figures are from `make size` on the default specification. Every bench deck instantiates the subcircuit `inductor` of `models/inductor.spice`, which holds the winding (l, and its resistance at DC and at f0 for the corner, which the bench runner fills in), the underpass capacitance, and each end's half of the oxide capacitance in series with the substrate resistance to vss. Its parameters w, s, d and nr_r carry the drawn geometry. The winding has its resistance at DC for the operating point and its resistance at f0 in the band: the difference is shunted by 1 uH, which is over 600 ohm from 100 MHz up and a short at DC. With R at f0 also at DC, M2's drain sat 20 to 30 mV higher and M2 drew 3 to 7 % less.
