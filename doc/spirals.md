# Spiral inductors

The two tank inductors of the LNA are square spirals on the top metals. L1 feeds node x from vdd and L2 returns M2's drain current to ground at rf_out, so each has one end on AC ground. `lit::spiral` gives each spiral its geometry and a stated model, and the sizer takes both from it at every corner. The cells spiral_l1 and spiral_l2 are drawn from that geometry, and their read-back from the GDS is held to the same model.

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

Two values are not in the kit's files and are stated in the specification with their source. The substrate conductance under a spiral is taken as 1e-7 S/um^2, the order that published physical spiral models use for a lightly doped CMOS substrate. It is an assumption of this project, so the study below shows Q at half and twice that value. The vias get no temperature coefficient, because neither the LEF nor the models give one, and they are 1.3 % of R at DC in L1 and 3.1 % in L2.

## Hand check of a stacked spiral

The spiral worked here is met4+met5, w = 2.0 um, s = 1.6 um, d = 148.895 um and 10 turns, the L2 of an earlier sizing (the default sizing's L2 is now w = 2.5 um, d = 151.58 um and 9 turns, 14.93 nH). These figures are worked from the geometry and the kit's numbers above, beside the model's (`tests/spiral.test`, spiral-3.1, holds the model to them within 1 %).

| Quantity | Hand | Model |
|---|---|---|
| centre-line length | 40 segments: 40 a - 361 p with a = d - w = 146.895 um and p = w + s = 3.6 um, 4576.2 um | 4576.2 um |
| inner hole | d - 2 n w - 2 (n - 1) s = 148.895 - 40 - 28.8 = 80.1 um | 80.1 um |
| L | d_avg = 114.50 um, rho = 68.8 / 228.99 = 0.3005, 1.2566e-4 x 114.50e-6 x 0.635 x (1.9300 + 0.0541 + 0.0117) = 18.24 nH | 18.24 nH |
| sheet resistance at 27 C | met5 0.0275 x (1 - 3 x 3.5e-3) = 0.02721 ohm/sq, met4 0.046 x (1 - 3 x 3.424e-3) = 0.04553 ohm/sq | |
| R at DC | 2288 squares: 62.3 ohm in met5 and 104.2 ohm in met4, 38.97 ohm in parallel; met3 underpass 38 um over 2 um, 0.87 ohm; one via4 cut (0.38 ohm) and 25 via3 cuts (0.14 ohm) at each end, 1.03 ohm; 40.9 ohm in all | 40.87 ohm |
| C to substrate | 9152 um^2 x 8.42 aF + 9152 um of edge x 36.68 aF + underpass 0.9 fF = 77.1 + 335.7 + 0.9 = 413.7 fF | 413.7 fF |

Note that the fringe term is four fifths of the capacitance of this narrow spiral. The Greenhouse sum of the same geometry gives 17.53 nH, 3.9 % under the current-sheet value, and for an earlier L1 (met4+met5, w = 5.5 um, d = 161.52 um, 5.5 turns) it gives 5.73 nH against 5.96 nH (3.9 %). `tests/spiral.test` (spiral-3.2) holds both within 5 %. On the default sizing's spirals the Greenhouse sum lies 4.0 % under at L2 (14.34 against 14.93 nH) and 4.4 % under at L1 (6.54 against 6.84 nH). and spiral-3.3 holds the mutual inductance of two parallel bars to Grover's closed form.

## Layer study

The thesis on low-voltage LNAs from 5 to 9 GHz (*The Design of Low-Voltage High Frequency CMOS Low Noise Amplifiers for Future Wireless Applications*, section 3.2.2) found that stacking the top two metals in parallel raised Q clearly over a single layer, at the cost of capacitance to the substrate. The same comparison for this kit, at the L1 and L2 of the default sizing, is below. It is written by `make doc` (`lit::spiral::study` on the sizing), and `tests/amp.test` fails when it differs from a fresh run. C is the capacitance to substrate plus the underpass capacitance, at the typical corner and 27 C.

<!-- layer study: written by doc/tables.tcl from the sizing (make doc); do not edit -->
| Tank | Layers | w / s / d um | Turns | L nH | R DC ohm | R at f0 ohm | C fF | Q at f0 | Q at ss | SRF GHz | Area um^2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| l1 | met5 | 8.0 / 1.6 / 193.3 | 5.0 | 5.72 | 10.3 | 14.0 | 388 | 3.81 | 3.11 | 26.0 | 37380 |
| l1 | met4+met5 | 6.0 / 1.6 / 172.6 | 5.0 | 5.72 | 8.2 | 10.6 | 355 | 5.14 | 4.17 | 16.9 | 29780 |
| l2 | met5 | 3.5 / 1.6 / 164.0 | 8.5 | 13.24 | 33.2 | 45.0 | 418 | 2.60 | 2.13 | 30.1 | 26898 |
| l2 | met4+met5 | 2.5 / 1.6 / 146.9 | 8.5 | 13.24 | 27.9 | 36.1 | 370 | 3.51 | 2.82 | 20.5 | 21585 |

L1 at 5.72 nH, Q at f0 (R at f0 in ohm, C in fF, SRF in GHz) for each width and turn count that fits:

| w um | Turns | met5 | met4+met5 |
|---|---|---|---|
| 2 | 3 | 1.76 (47.3, 224, 136.9) | 2.81 (28.9, 225, 66.2) |
| 2 | 4 | 1.91 (43.5, 206, 118.6) | 3.05 (26.7, 206, 57.3) |
| 2 | 5 | 2.00 (41.6, 196, 106.1) | 3.18 (25.6, 197, 51.3) |
| 2 | 6 | 2.04 (40.8, 192, 96.8) | 3.24 (25.1, 193, 46.8) |
| 2 | 8 | 2.05 (40.7, 191, 83.9) | 3.24 (25.2, 193, 40.5) |
| 4 | 3 | 2.84 (26.1, 286, 68.2) | 4.31 (15.9, 300, 32.9) |
| 4 | 4 | 3.06 (24.3, 266, 59.0) | 4.61 (14.8, 280, 28.5) |
| 4 | 5 | 3.16 (23.6, 257, 52.8) | 4.75 (14.4, 273, 25.5) |
| 4 | 6 | 3.19 (23.4, 255, 48.2) | 4.78 (14.3, 271, 23.3) |
| 6 | 3 | 3.39 (18.7, 348, 45.1) | 4.77 (11.4, 379, 21.8) |
| 6 | 4 | 3.60 (17.7, 328, 39.1) | 5.05 (10.8, 360, 18.9) |
| 6 | 5 | 3.69 (17.3, 321, 35.0) | 5.14 (10.6, 355, 16.9) |
| 6 | 6 | 3.69 (17.3, 321, 31.9) | 5.11 (10.6, 357, 15.4) |
| 8 | 3 | 3.57 (14.9, 412, 33.5) | 4.67 (9.1, 464, 16.2) |
| 8 | 4 | 3.76 (14.2, 392, 29.1) | 4.88 (8.7, 446, 14.1) |
| 8 | 5 | 3.81 (14.0, 388, 26.0) | 4.92 (8.6, 445, 12.6) |
| 8 | 6 | 3.78 (14.1, 391, 23.7) | 4.84 (8.7, 452, 11.5) |
| 12 | 3 | 3.36 (10.9, 547, 21.8) | 3.86 (6.7, 647, 10.6) |
| 12 | 4 | 3.49 (10.6, 530, 18.9) | 3.95 (6.5, 636, 9.2) |
| 12 | 5 | 3.49 (10.6, 532, 16.9) | 3.88 (6.5, 647, 8.2) |
| 16 | 4 | 2.97 (8.6, 680, 13.8) | 2.96 (5.3, 851, 6.7) |
| 16 | 5 | 2.93 (8.7, 690, 12.3) | 2.84 (5.4, 878, 6.0) |

L2 at 13.24 nH, Q at f0 (R at f0 in ohm, C in fF, SRF in GHz) for each width and turn count that fits:

| w um | Turns | met5 | met4+met5 |
|---|---|---|---|
| 2 | 4 | 1.94 (82.3, 395, 77.5) | 2.90 (50.0, 396, 37.5) |
| 2 | 5 | 2.09 (76.9, 368, 69.4) | 3.11 (46.8, 369, 33.5) |
| 2 | 6 | 2.19 (73.6, 352, 63.4) | 3.25 (44.9, 353, 30.6) |
| 2 | 8 | 2.29 (70.7, 337, 54.9) | 3.38 (43.2, 339, 26.5) |
| 2 | 10 | 2.30 (70.3, 335, 49.1) | 3.39 (43.0, 337, 23.7) |
| 4 | 4 | 2.26 (45.5, 502, 38.0) | 2.88 (27.5, 525, 18.4) |
| 4 | 5 | 2.41 (42.9, 473, 34.1) | 3.06 (26.0, 496, 16.5) |
| 4 | 6 | 2.50 (41.5, 457, 31.1) | 3.16 (25.2, 481, 15.1) |
| 4 | 8 | 2.56 (40.6, 447, 27.0) | 3.20 (24.8, 472, 13.0) |
| 4 | 10 | 2.53 (41.0, 450, 24.1) | 3.15 (25.0, 478, 11.7) |
| 6 | 5 | 2.08 (31.1, 580, 22.1) | 2.34 (18.9, 632, 10.7) |
| 6 | 6 | 2.14 (30.3, 565, 20.2) | 2.38 (18.4, 619, 9.8) |
| 6 | 8 | 2.15 (30.1, 560, 17.5) | 2.36 (18.3, 618, 8.5) |
| 8 | 5 | 1.67 (24.9, 690, 15.9) | 1.71 (15.1, 777, 7.7) |
| 8 | 6 | 1.70 (24.5, 678, 14.5) | 1.71 (14.9, 767, 7.1) |
| 8 | 8 | 1.69 (24.5, 680, 12.6) | 1.64 (15.0, 778, 6.1) |
| 12 | 6 | 1.01 (18.3, 919, 8.6) | 0.79 (11.2, 1096, 4.3) |

| Tank | Layers | Q at half the substrate conductance | Q as stated | Q at twice it |
|---|---|---|---|---|
| l1 | met4+met5 | 6.24 | 5.14 | 4.07 |
| l2 | met4+met5 | 4.31 | 3.51 | 2.58 |
<!-- end of the layer study -->

In SKY130 met4 and met5 together lower the winding's resistance by about 36 % at DC and 39 % at f0 for the same outline, and the extra capacitance of met4 to the substrate is small beside the fringe capacitance of the narrow turns. Q rises from 3.81 to 5.14 at L1 and from 2.60 to 3.51 at L2, while the self-resonance stays at 16.9 GHz and above, far over 2 f0. The sizer designs both layer sets for every tank (`spiral_layers`) and keeps the better Q at f0, which is met4+met5 for both tanks of the default specification. Q peaks at a width near 6 um for L1 (5.14 against 4.92 at 8 um), and near 2.5 um for L2 (3.38 at 2 um against 3.51). There, wider turns add more substrate loss than they save in the metal. The Q of L2 stays low because 13.24 nH is a large inductance for this kit at 2.44 GHz. The sizing makes it that large because the 150 fF load is nearly all of the output tank's capacitance.

## In the sizer and the benches

The sizer sizes each tank so that its MIM capacitor is 30 % of the resonance capacitance at f0 after the devices' capacitance and the spiral's own hot-end capacitance. The winding resonates as its parallel equivalent L (1 + 1 / Q^2), which is 4.3 to 9.1 % above L at these Q values at tt, so the tanks are tuned on that. At every corner the model takes the spiral's resistance at that corner's resistor setting and temperature. The sizing file lists each spiral's geometry, L, the capacitances and the substrate resistance, and its resistance at f0 for every corner.

| Spiral | L | Q at f0, tt | Q at f0, ss | R at f0, tt / ss / ff |
|---|---|---|---|---|
| L1 | 5.72 nH | 5.14 | 4.17 | 10.6 / 14.3 / 7.0 ohm |
| L2 | 13.24 nH | 3.51 | 2.82 | 36.1 / 49.3 / 23.5 ohm |

These figures are from `make size` on the default specification (`build/size/lna.tcl`, Q and R by `lit::spiral::model` at f0 with each corner's resistor setting and temperature). Every bench deck instantiates the subcircuit `inductor` of `models/inductor.spice`, which holds the winding (l, and its resistance at DC and at f0 for the corner, which the bench runner fills in), the underpass capacitance, and each end's half of the oxide capacitance in series with the substrate resistance to vss. Its parameters w, s, d and nr_r carry the drawn geometry. The winding has its resistance at DC for the operating point and its resistance at f0 in the band: the difference is shunted by 1 uH, which is over 600 ohm from 100 MHz up and a short at DC. With R at f0 also at DC, M2 drew 6.1 to 8.8 % less, rf_out sat 8 to 9 mV higher and x 6 to 14 mV lower (`benches/run_op.tcl` on a copy of the sizing with the DC resistance set to that at f0).

## Drawn cells

`layout/spiral.tcl` draws a spiral in Magic from `lit::spiral::geometry`, and `make layout` builds spiral_l1 and spiral_l2 of the sizing (`layout/spiral_l1.tcl` and `layout/spiral_l2.tcl` name them). The winding is one rectangle per segment in met5, with a met4 copy and a via4 row along every segment for a stacked spiral. The inner end leaves through a met3 underpass at right angles to the last segment, on the side where that segment lies, to a w x w pad one spacing outside the winding, with via3 and via4 arrays stacked at both ends (each array holds the model's cut count). The terminals are 3 um stubs labelled p (the outer start of the winding) and n (past the underpass pad) on met5. After Magic writes the GDS, `layout/marker.py` adds the inductor marker 82/24 as one box over all metal of the cell. Magic's fill block (`fillblock` and `obsactive`, written as 62/24, 105/52, 107/24, 112/4, 117/4 and 22/24) covers the marker grown by 10 um on every side, about twice the height of met5 over the substrate, so that the outer turn's fringe field ends inside the blocked area.

| Cell | Layers | w / s / d | Turns | Underpass | Cuts at each underpass end |
|---|---|---|---|---|---|
| spiral_l1 | met4+met5 | 6.0 / 1.6 / 172.57 um | 5 | left side, met3 38.0 um | 225 via3, 9 via4 |
| spiral_l2 | met4+met5 | 2.5 / 1.6 / 146.915 um | 8.5 | left side, met3 36.9 um | 36 via3, 1 via4 |

Both cells pass signoff's drc with no violation in the kit's KLayout deck and in Magic's full rules (`make signoff`). Signoff cannot judge their lvs or pex: its lvs refuses a schematic that holds no device, and a spiral has none, and its pex refuses a cell whose two ports are one net, which is what a winding is to Magic. Both stay on the pending list with that reason, and the read-back below stands in.

### Read-back

`layout/readback.py` (run with `$PYTHON_EXE`, which has KLayout's Python module) reads a spiral back from its GDS. It takes every shape under the marker and refuses a GDS with no marker or more than one, metal or vias that cross the marker's edge, metal under the marker that the path from p to n does not use, a missing label, or a broken path. It merges each layer, splits it into rectangles, joins them where they overlap on a layer and where a via3 or via4 cut lies in the overlap of two layers, and takes the shortest conducting path from p to n by centre-line length (then by the fewest vias, then by position, so the order of shapes in the file never picks the branch). On that path it measures the winding's layers, its least width and least gap, its outer size and its turns. `lit::readback::model GDS CELL F RESCORNER TEMP` passes that geometry to `lit::spiral::model`.

```
lappend auto_path tcl
package require litlna
lit::spec load specs/ism24.tcl
lit::readback::read build/gds/spiral_l2.gds spiral_l2              ;# layers w s d turns length underpass
lit::readback::model build/gds/spiral_l2.gds spiral_l2 2.44e9 typical 27
```

`tests/readback.test` holds the read-back equal to the drawn geometry for spiral_l1 and spiral_l2 of the committed sizing, a met5 spiral and a stacked one, and runs the bridged-turn patch (`tests/cases/bridged_turn.patch`, applied to a copy of the generator, which joins turn 2 to turn 3 on the bottom side). On spiral_l2 the bridged drawing reads back as 8 turns in place of 8.5, with 12.39 nH in place of 13.24 nH. Signoff's drc passes the bridged drawing, because a bridge breaks no rule, so only the read-back catches it.

| Cell | Read back | L, R at f0, C from the read-back at tt |
|---|---|---|
| spiral_l1 | met4+met5, 6.0 / 1.6 / 172.57 um, 5 turns, as drawn | 5.716 nH, 10.58 ohm, 354.8 fF |
| spiral_l2 | met4+met5, 2.5 / 1.6 / 146.915 um, 8.5 turns, as drawn | 13.24 nH, 36.09 ohm, 370.1 fF |
| spiral_l2 with the bridged turn | 8 turns | 12.39 nH, 34.61 ohm, 354.5 fF |

## Capacitance from Magic's extraction

Magic sees a drawn spiral as a single net, because the winding joins p and n, so its extraction gives one capacitor from that net to the substrate (VSUBS). We extracted both cells with the kit's nominal capacitance set, which is the set that `lit::spiral::kit` reads for the model:

```
cd build/spiral
for cell in spiral_l1 spiral_l2; do
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <<EOF
load $cell
extract style ngspice()
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice
quit -noprompt
EOF
grep VSUBS $cell.spice
done
```

The kit's Magic tech file holds three capacitance sets. The nominal one belongs to the styles `ngspice()`, `ngspice(orig)` and `ngspice(si)`, the low one to `ngspice(lrlc)` and `ngspice(hrlc)`, and the high one to `ngspice(hrhc)` and `ngspice(lrhc)`. The low and high columns below come from the same commands with `ngspice(lrlc)` and `ngspice(hrhc)`. The cells were drawn from the committed sizing with `BUILD=build/fill/gen SIZING=tests/cases/lna_sizes.tcl CELL=spiral_l1 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/run.tcl` (and the same for spiral_l2, with the .mag files in build/fill/gen/spiral), on the committed sizing. The model's figures are `cox` and `cs` of `lit::spiral::model` for the same geometry at the typical corner and 27 C.

| Cell | Geometry (um) | Magic, nominal | Magic, low / high | Model cox | Model cs | Model cox + cs | Magic against cox + cs |
|---|---|---|---|---|---|---|---|
| spiral_l1 | met4+met5, w 6.0, s 1.6, d 172.57, 5 turns | 278.7 fF | 238.7 / 351.3 fF | 339.7 fF | 15.1 fF | 354.8 fF | -21 % |
| spiral_l2 | met4+met5, w 2.5, s 1.6, d 146.915, 8.5 turns | 236.7 fF | 199.9 / 303.5 fF | 365.6 fF | 4.5 fF | 370.1 fF | -36 % |

The model takes the full fringe capacitance of met4 on both edges of every turn, which is most of its figure. Magic shields each edge's fringe by the neighbouring turn 1.6 um away, which removes more than it adds back with the fringe of met5 over met4, so its figure is lower, and more so for the narrow turns of L2. The model's `cs` (the underpass across the turns) lies inside the one net and is not in Magic's figure.

Note that the extraction must run on the cells as Magic drew them. When the GDS is read back (`gds read build/gds/spiral_l2.gds` before `load`), the fill block layers come in as obstruction types on every metal plane, which fill the gaps between the turns and hide the metal's edges, so Magic counts no fringe capacitance. The same commands then gave 124.5 fF for spiral_l1 and 89.0 fF for spiral_l2 of an earlier sizing (not run again), little more than the area term.

## Fill block

Every spiral cell carries Magic's `fillblock` over the marker grown by the generator's margin, plus `obsactive` over the same box. Magic writes them to GDS as 62/24, 105/52, 107/24, 112/4 and 117/4 for met1 to met5, and 22/24 for diffusion. The kit's fill rules (the `wafflefill` output style of its Magic tech file, run by its `generate_fill.py`) then keep met1 to met5, diffusion and poly fill out of that box. They place fill down to 0.3 um from the block on met1 and met2, 0.4 um on met3 and met4, and 3 um on met5, so the margin is in effect the clearance between the spiral and the nearest fill.

`tests/fill.test` (fill-2.1) draws spiral_l2 of the committed sizing, adds the marker, places the cell in the middle of a square tile three times its size and runs the kit's generator on it. `tests/cases/fill_check.py` then fails when any met1 to met5 fill shape overlaps the block, when a metal has no fill outside it (so that an empty fill cannot pass), or when the block does not cover all the spiral's metal. The test takes 30 s (`tclsh tests/all.tcl -file fill.test -match fill-2.1`), of which the fill takes 26 s, and the whole file takes 40 s. The same run by hand:

```
GDS=build/gds/spiral_l2.gds CELL=spiral_l2 OUT=build/fill/l2 TILE=3 \
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fill_tile.tcl </dev/null
$PYTHON_EXE tests/cases/fill_check.py build/fill/l2/tile.gds build/fill/l2/fill.gds
```

The table gives the shape counts of those two commands for both cells of the committed sizing, run on build/fill/gen/gds/spiral_l1.gds and spiral_l2.gds after `layout/marker.py` had added the marker:

| Fill layer | spiral_l1, 568 um tile | In the block | spiral_l2, 537 um tile | In the block |
|---|---|---|---|---|
| met1 | 194989 | 0 | 175103 | 0 |
| met2 | 120958 | 0 | 108238 | 0 |
| met3 | 40018 | 0 | 35154 | 0 |
| met4 | 39557 | 0 | 35753 | 0 |
| met5 | 6337 | 0 | 5719 | 0 |
| li | 21501 | 2314 | 19127 | 2097 |
| diffusion | 8672 | 0 | 7763 | 0 |
| poly | 71316 | 0 | 63623 | 0 |

Local interconnect is the exception. Magic's fillblock blocks li fill too, but its GDS output has no li fill block layer, so a spiral that reaches the fill as GDS gets li fill under it. The check lists li, diffusion and poly and does not judge them. When the tile is built from the drawn cell instead (`MAG=build/spiral` in place of `GDS=...`), no li fill lands in the block either. For spiral_l2 (`MAG=build/fill/gen/spiral`), that run places 18575 li shapes, none of them in the block, and the other layers as in the table.
