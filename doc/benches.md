# Benches of lna

The block is judged by seven benches: op, sp, ac, noise, gainctl, p1db and iip3. Each is a plain ngspice deck template under `benches/`, and one runner fills it for a corner and runs it. signoff calls that runner as a `command` bench on the cell `lna` (`tclsh benches/run.tcl BENCH`, see `signoff/lna.toml`), and `lit::bench` calls the same runner for the long form, so both judge the same decks.

## The cell lna and its fixture

Until lna_core and lna are drawn, the cell `lna` is lna_amp with its bias cell lna_bias ([lna_bias.md](lna_bias.md)) and its two tank spirals as the `inductor` model (`schematic/lna.spice`, written by `lit::netlist` from the sizing). It has no layout, so signoff holds its rows on this schematic (the items `ROW/schematic`). The spirals' resistance at f0 and at DC follows the corner, so it is a parameter of the subcircuit that the runner sets from the sizing file.

Every deck includes `benches/lna_fixture.sp`, which holds what sits around the block on a board and at its pins:

| Part | Value | Source |
|---|---|---|
| Lg, chip inductor, with its loss | 9.603 nH, 4.91 ohm | sizing (the committed one), Q of 30 at f0 |
| Ls, bond wire to ground, with its loss | 1.676 nH, 1.28 ohm | sizing (the committed one), Q of 20 at f0 |
| pad and routing at rf_in | 160 fF | specification (doc/pads.md) |
| pad and routing at rf_src | 80 fF | specification (doc/pads.md) |
| load on rf_out | 150 fF | specification |
| vctl | vdd (maximum gain) | op sweeps it |

vg1 and vbn come from lna_bias inside lna. Its operating point is found by Newton's method first, from a `.nodeset` on lna_bias's gate line and emitter nodes that keeps it off the zero-current state, with a 1 Gohm shunt from every node to ground (`rshunt`, which moves idd by 0.04 % and gain, NF and S11 by under 0.01 dB at tt). Under mismatch Newton still finds false solutions of the kit's voltage-dependent xhigh_po resistor now and then, with an emitter node at hundreds of volts below vss or above vdd, and ngspice gives no warning. Every deck therefore prints lna_bias's emitter node and lna's gate-bias line vg1 at each operating point that it uses: its own `.op`, each step of the op and gainctl benches, and the first point of each transient of p1db and iip3. The runner takes an emitter node under 0.3 V or at vdd and over as false, and a vg1 at or under 0 V or at vdd and over. The gate-bias line came in when the long form of the committed sizing met steps of the gainctl sweep at sf (and at ss, seed 9) in which the bodies of the low-pass resistor RF and of R_G had settled on a false solution of their own, vg1 near -343 kV with the emitter node true, so that M1 was off: a range of 63.47 dB and S11 of -2.43 dB that the emitter check let through. A deck with a false point runs again in a folder of its own (`transient_op`) in which every operating point is the state that a transient from 0 V settles into, with the supplies on from the start: ngspice's `optran 0 0 0 100n 10u 0` at a reltol of 1e-5, without the `.nodeset`. That is the state the block powers up into. The runner says so on stderr, and fails only when the second run is false as well. In a copy of the op deck at ff seed 7 (both without `rshunt`), the transient's operating point lay within 2e-5 of Newton's idd and gave the same emitter node to 1 uV, and at the default reltol of 1e-3 it was 0.1 % off. The ac, sp and noise analyses of a deck find the operating point of the deck's `.op` again, because they solve the same circuit from the same start. `tests/cases/false_op.tcl` lists runs that once met a false point, and the unit tests hold each to a true one.

The noise bench takes a copy of lna with vg1 and vbn as ports (`lit::amp::taps`), so that its last run can hold both lines with noiseless sources at their operating point.

## The runner

`benches/run.tcl` (`lit::bench::one`) reads the sizing, fills the fixture and the bench's decks with numbers only, and runs each deck in its own folder with one ngspice thread. The noise source's `dtemp` is always written as a number for the corner's temperature, because ngspice 45 gives a resistor no noise, with no warning, when its dtemp is an expression of `temper`. In the noise deck that resistor's noise vector is then missing, so the run stops with ngspice's error, and a source at any other temperature fails the runner's temperature check. Under signoff the corner, supply, temperature, model header and cells come from `SIGNOFF_*`, and the header already holds the inductor model. Outside signoff the runner writes its own header with the same model files and, with `-seed`, mismatch on.

A deck prints its raw figures between `BEGIN FIGURES` and `END FIGURES`, one `name = number` a line. The runner refuses a missing or repeated figure, a line it cannot read, an ngspice error, and a log that shows an operating point found only by ngspice's fall-backs (a singular matrix or failed gmin stepping). It then works out the figures that it prints, for example the worst over a sweep, and exits non-zero before printing anything when a run fails.

| Bench | Runs | Prints |
|---|---|---|
| op | `.dc` of vctl from vctl_min to vdd, 8 steps (29 in the long form), with the 50 ohm source at rest | idd_ma (greatest over the span), idd_maxgain_ma, idd_mingain_ma |
| sp | one-port `.sp` at the source side of Lg over the band (2.40 to 2.48 GHz), 9 points (33), with only the 150 fF on rf_out; a second two-port run with a 50 ohm port on rf_out | s11_max_db, s12_max_db, s11_mid_db and s11_2port_mid_db at the band centre (2.44 GHz) |
| ac | `.ac` from 0.8197 to 1.1885 times the band centre (2.0 to 2.9 GHz), 181 points (901), gain from half the source's EMF into the load | gain_db at the band centre, f0_ghz, f0_predicted_ghz, f0_err_pct |
| noise | `.noise` at the band centre with the source at 290 K and at 2900 K, then over the band, 5 points (17), then at the centre with vg1 and vbn held by noiseless sources | nf_max_db, nf_mid_db, nf_y_db, nf_gap_db, te_k, t_source_k, nf_bias_add_db |
| gainctl | at 8 steps (29) of vctl from vdd down to vctl_min: `.ac` at the band centre, `.ac` and one-port `.sp` over the band | range_db, s11_max_db, rezin_min_ohm, gain_max_db, gain_min_db |
| p1db | `.ac` at the band centre, then one tone there from -32 dBm in 14 levels of 2 dB (-34 dBm, 29 levels of 1 dB), 18 periods a level | p1db_dbm, ac_gain_db, gain_low_db |
| iip3 | two tones 10 MHz either side of the band centre (2.43 and 2.45 GHz), at -44 and -39 dBm a tone (-49, -44 and -39 dBm) | iip3_dbm, im3_slope, im3_dbc |
| bias, loop, powerup | on lna_bias alone, see [lna_bias.md](lna_bias.md) | ibias_dev_pct and the reference's currents and margins; phase_margin_deg; the power-up settling |

Every frequency of the decks comes from the loaded specification (`lit::bench::frequencies`): the band edges, the band centre, the AC span as shares of the centre, the one-tone transient's step (64 points a period) and length (18 periods), and the iip3 bench's tones 10 MHz either side of the centre with their third-order products, which lie on the 10 MHz grid of the bench's DFT window only when the centre does; a centre off that grid leaves the iip3 deck without its tones, and the runner stops naming them. The frequencies given in the table above in GHz are the default specification's (2.40 to 2.48 GHz); the counts in brackets are the long form's. Until this was so, every deck ran at 2.44 GHz and over 2.40 to 2.48 GHz whatever the specification, so a case centred on 2.40 or 2.50 GHz was judged at the wrong frequency.

ngspice's `.sp` needs at least two ports, so the one-port run puts port 2 on a node that nothing else touches. The band centre f0 is the vertex of the parabola through the largest gain sample and its neighbours, and f0_err_pct is its distance from the sizer's schematic prediction for the corner, as a magnitude. nf_gap_db is the magnitude of the difference between the two noise figures at 2.44 GHz.

The second NF method works from output noise alone. With the source at T_hot = 2900 K and T_cold = 290 K, Y = N_hot / N_cold, Te = (T_hot - Y T_cold) / (Y - 1) and F = 1 + Te / 290 K. The deck also measures each source temperature from the source resistor's own share of the output noise, T = N_rs / (4 k R |A|^2), where |A| is the gain from the source's EMF, and the runner fails unless the cold source is 290 K within 0.5 K and the hot one is the temperature written within 0.5 K. The hot run changes dtemp with `alter`, so this check also catches an `alter` that did not take.

The gainctl bench drives the input through the same port in its `.ac` and `.sp` runs, because a port source acts as a 50 ohm source of 1 V EMF in `.ac`. Re(Zin) is taken at rf_in, pad included, as v(rf_in) over the current through Lg, and the bench fails when it is not positive anywhere in the band at any step. range_db is the gain at the vdd end less the least gain of the span.

The p1db bench takes the fundamental at rf_out by a DFT over the last 10 of 18 periods on a grid of 64 points a period, and finds P1dB by linear interpolation between the two levels where the gain first falls 1 dB under its value at the lowest level. That lowest-level gain must lie within 0.1 dB of the `.ac` gain of the same deck, or the bench fails.

The iip3 bench runs 105 ns a level and takes the tones and the products at 2.41 and 2.47 GHz by a DFT over the last 100 ns, one whole period of the 10 MHz spacing, on 16384 points. IIP3 is Pin + (P_tone - P_product) / 2 at the lowest level, from the side with the larger product. Between each pair of levels the products must rise 3 dB per dB of the tones within 0.3, or the bench refuses to print IIP3. The deck runs at reltol 1e-7, because at 1e-5 the products under about -90 dB moved by several dB when the step was halved.

## Short form in signoff

`make signoff` (`signoff run signoff/lna.toml`) on the committed sizing, with lna_bias inside lna and the xhigh_po resistors' temperature coefficients restored:

| Figure | tt | ss | ff |
|---|---|---|---|
| s11_max_db | -15.97 | -19.63 | -12.41 |
| s12_max_db | -73.65 | -77.15 | -71.44 |
| gain_db | 29.44 | 26.96 | 31.37 |
| f0_ghz (prediction) | 2.4593 (2.454) | 2.3847 (2.372) | 2.5425 (2.544) |
| f0_err_pct | 0.22 | 0.54 | 0.06 |
| nf_max_db | 2.08 | 2.77 | 1.42 |
| nf_gap_db | 2.3e-06 | 1.7e-05 | 4.6e-06 |
| t_source_k | 290.0 | 290.0 | 290.0 |
| nf_bias_add_db | 0.0006 | 0.0005 | 0.0007 |
| idd_ma | 3.65 | 4.11 | 3.08 |
| range_db | 14.57 | 12.37 | 19.75 |
| gainctl s11_max_db | -15.38 | -18.61 | -11.88 |
| rezin_min_ohm | 34.0 | 35.7 | 31.1 |
| p1db_dbm | -16.32 | -16.06 | -16.80 |
| iip3_dbm | refused (slope 2.51) | -5.59 (slope 2.81) | refused (slope 2.46) |

The source temperature holds at 290 K at 27 C (tt), 85 C (ss) and -40 C (ff), where the written dtemp is -10.15, -68.15 and 56.85 K. The rows with mismatch samples (s11, gain and idd) are judged by signoff on the 30 samples at tt only: -14.48 dB, 28.21 dB and 4.43 mA at worst. The project's own rows s11_corners, gain_corners and idd_corners hold the same limits at tt, ss and ff without mismatch, and the other rows are judged at tt, ss and ff as well. Every binding row is met on the schematic. Against the sizing before this one (no junctions in the schematic, M1 30 fingers), NF at ss fell from 3.81 to 2.77 dB, S11 at ss improved from -11.94 to -19.63 dB and the worst S11 moved to ff (-12.41 dB, where it was -15.21 dB). The stretch row nf_stretch is now met (2.77 dB at ss against 3 dB), and iip3 gives -5.59 dBm at ss and is refused at tt and ff (see below).

## Long form

`make bench` (`tclsh flow/bench.tcl -corners all -mc 30 -seed 7`) runs the long form at tt, ss, ff, sf and fs, each without mismatch and with 30 samples at seeds 7 to 36, and writes `build/bench/table.md`. The table below is from `make bench BUILD=DIR BENCH_WORKERS=6` on the committed sizing and benches with lna_bias and the xhigh_po resistors' temperature coefficients restored (1240 runs, 24 min on six workers while other runs shared the machine). Worst over the 30 samples at each corner:

| Row | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| s11 (dB) | -15.22 | -17.00 | -11.85 | -14.83 | -15.54 |
| gain (dB) | 28.59 | 26.34 | 30.19 | 28.46 | 28.68 |
| nf (dB) | 2.275 | 2.966 | 1.598 | 2.282 | 2.278 |
| nf_methods (dB) | 2.05e-05 | 3.211e-05 | 1.904e-05 | 2.539e-05 | 2.036e-05 |
| idd (mA) | 4.44 | 4.865 | 3.917 | 4.366 | 4.521 |
| f0_prediction (%) | 0.3871 | 0.6956 | 0.2555 | 0.3884 | 0.3044 |
| gainctl_range (dB) | 13.78 | 11.67 | 18.75 | 11.37 | 14.24 |
| gainctl_s11 (dB) | -14.65 | -16.33 | -11.41 | -14.34 | -14.96 |
| p1db (dBm) | -16.98 | -16.57 | -17.71 | -17.06 | -16.92 |
| s12 (dB) | -72.72 | -76.03 | -69.94 | -72.89 | -72.5 |
| bias_noise (dB) | 0.00085 | 0.00059 | 0.00113 | 0.00107 | 0.00073 |
| bias_spread (%) | 20.05 | 37.96 | 39.26 | 26.06 | 21.11 |

Under mismatch every binding row holds at every corner of the long form. NF at ss reaches 2.966 dB in the worst sample against the 4 dB row (the nominal run gives 2.766 dB, the mean of the samples 2.748 dB with a sigma of 0.116 dB), where the sizing before this one reached 4.006 dB and missed. The worst S11 is now at ff, -11.85 dB (0.56 dB over its nominal run); at ss the worst sample lies 2.6 dB over the nominal (-17.00 against -19.63 dB), more than the 0.9 dB that the sizer's margin takes from the long form before, but with 7 dB to spare. The gain-control row holds at every corner (11.37 dB at worst at sf). Every IIP3 run was refused by the slope check of the long form's three levels (see below); those 155 runs are the run's only failures. A first run of this table, before the runner checked the gate-bias line vg1, let through steps of the gainctl sweep at sf (nominal) and at ss (seed 9) in which vg1 sat near -343 kV, and reported a range of 63.47 dB and S11 of -2.43 and -2.19 dB from them; with the check, those decks run again from the transient (the unit tests hold the sf run to a true point, `tests/cases/false_op.tcl`), and the table above is the run after the check went in.

## Gain control at the crossings

The gainctl bench in its long form (29 steps from vdd to vctl_min 0.480 V, `tclsh benches/run.tcl -corner C -form long gainctl`) on the committed block:

| Corner | range (dB) | gain at vdd (dB) | least gain (dB) | worst S11 over the span (dB) | least Re(Zin) (ohm) |
|---|---|---|---|---|---|
| tt | 14.57 | 29.44 | 14.87 | -15.38 | 34.0 |
| ss | 12.37 | 26.96 | 14.59 | -18.61 | 35.7 |
| ff | 19.75 | 31.37 | 11.61 | -11.88 | 31.1 |
| ss_cold | 40.72 | 28.26 | -12.46 | -13.68 | 30.3 |
| ff_hot | 4.53 | 30.22 | 25.69 | -12.28 | 35.1 |
| ss_reslow | 13.21 | 30.37 | 17.16 | -11.85 | 36.6 |
| ff_reshigh | 18.57 | 28.28 | 9.70 | -12.28 | 28.0 |

S11 holds -8 dB at every step of every corner (at worst -11.85 dB, at ss_reslow), but the range misses 10 dB at ff_hot (ff, 85 C, 1.14 V, res low): there Mctl, hot and fast, still carries most of M2r's current at vctl_min of 0.480 V, which the sizer chose against tt, ss and ff alone. On the two sizings before this one (vctl_min 0.485 and 0.490 V) the same bench gave 4.50 and 4.22 dB there. The attempts below were made on those earlier sizings and were not run again on this one. One attempt let the sizer choose vctl_min against the crossings as well (`spans` over the signed-off and crossing corners). It kept the same block and moved vctl_min to 0.405 V, where the same bench gives 9.00 dB at ff_hot, 25.1, 20.8 and 33.6 dB at tt, ss and ff, 49.1 dB at ss_cold, and S11 no worse than -9.03 dB. The span model was 3 dB optimistic at ff_hot, and `benches/run_span.tcl` sweeps down to 0.45 V only, so the attempt was not kept. The crossing stays on the pending list.

Two further attempts were made on a trial build, not committed: the default sized from lna_bias's table with rows at VDS 0.1 and 0.2 V added to the gm/ID tables, on the first pass of the sizing before this one (M1 34 fingers, where that block had 30 and the committed one has 38), and the sizer's vctl_min chosen against the signed-off and crossing corners. `benches/run_span.tcl` on lna_amp, with its sweep taken 40 mV below vctl_min, gave:

| Attempt | vctl_min | range at tt / ss / ff (dB) | at ss_cold / ff_hot / ss_reslow / ff_reshigh (dB) | worst S11 over the span (dB) | model less sweep at vctl_min, tt / ss / ff (dB) |
|---|---|---|---|---|---|
| rows at 0.1 and 0.2 V | 0.375 V | 29.08 / 23.83 / 39.36 | 53.33 / 11.02 / 24.61 / 38.26 | -9.20 at ff_reshigh | +0.84 / +1.95 / +0.59 |
| rows from 0.02 V | 0.355 V | 31.32 / 25.48 / 42.56 | 54.83 / 12.25 / 26.35 / 41.39 | -9.20 at ff_reshigh | +1.79 / +3.00 / +1.41 |

Both reach 10 dB at every corner with S11 under -8 dB at every step, so a vctl_min chosen against the crossings serves the block; the finer rows bring the model within 0.03 dB of the sweep at ff_hot. But `make op` holds the span model to the sweep within 1 dB at vctl_min, and that deep in the span the model's range runs 2 to 3 dB over the sweep's at ss (and 13 to 17 dB over at ss_cold, where the sweep's gain falls at 0.7 to 0.8 dB per 10 mV against the model's steeper fall). Neither was kept: the model must first follow the sweep below about 20 dB of range. On the sizing before this one at ss, the sweep of lna_amp taken down to 0.35 V (`lit::span::run -low 0.33`) beside the model's M2 current and gain at the same vctl (`lit::size::control_current` and `lit::size::response`, a study script not kept) shows where: the model's M2 current runs 14 to 17 % over the sweep's from 0.50 to 0.35 V (53.3 against 46.4 uA at 0.50 V, 4.47 against 3.81 uA at 0.35 V), and its gain falls 0.77 to 0.90 dB per dB of that current below 0.50 V, where the sweep's gain falls 0.63 to 0.71 dB per dB and levels off near 0 dB (0.02 dB at 0.35 V against the model's -2.60 dB). Some path that the model lacks carries signal when M2 is nearly off. M2's gate overlap from x to vg2 and from vg2 to rf_out, with vg2 held by Cg2, was estimated by hand from the kit's cgso and cgdo (1e-10 F/m, with the kit's overlap factor taken as 1, above its values of 0.1 to 0.72) at no more than about 5 % of M2's own path at 5 uA, too small to be it; the path was not found.

A fourth attempt was made on the committed sizing: the sizer's vctl_min chosen against the signed-off and crossing corners (`lit::size::spans` over all seven, in a study script that wraps it; not kept) moves vctl_min to 0.375 V and leaves every device as it is. `lit::span::run` on lna_amp, its sweep taken down to 0.335 V, gives at 0.375 V:

| Corner | range of the sweep (dB) | model (dB) | model less sweep (dB) | worst S11 from vdd down to 0.375 V (dB) |
|---|---|---|---|---|
| tt | 28.41 | 29.10 | +0.69 | -15.28 |
| ss | 22.77 | 24.57 | +1.80 | -18.68 |
| ff | 39.54 | 39.74 | +0.20 | -11.83 |
| ss_cold | 51.33 | 65.90 | | -13.84 |
| ff_hot | 10.51 | 12.08 | | -11.96 |
| ss_reslow | 23.83 | 25.84 | | -11.74 |
| ff_reshigh | 38.28 | 37.89 | | -12.38 |

Every corner reaches the 10 dB row (ff_hot with 0.51 dB to spare) with S11 under -11.7 dB at every step, so on this block the row is met at all four crossings by the choice of vctl_min alone. It was not committed, because the span model is then 1.80 dB over the sweep at ss, past the 1 dB that `make op` holds it to, and `make op` runs in CI; the model runs over the sweep once the range passes about 20 dB at ss, as in the attempts before.

## Checks by hand and by a second run

The f0, Y-factor and IIP3 checks were worked on the runs before lna_bias went in (stand-in references). The arithmetic that they check does not depend on the bias.

f0_err_pct at tt: the ac bench finds f0 = 2.42917 GHz against the predicted 2.452 GHz, and 100 (2.452 - 2.42917) / 2.452 = 0.931 %, as printed (0.931213).

Y-factor at tt: the noise deck gives N_cold = 2.64367e-16 V^2/Hz and N_hot = 1.59771e-15 V^2/Hz at 2.44 GHz. Y = 6.04353, Te = (2900 - 6.04353 x 290) / 5.04353 = 227.49 K, and NF = 10 log10(1 + 227.49 / 290) = 2.5151 dB. The `.noise` result is 2.51506 dB. The unit tests hold the arithmetic to a worked case with Te = 100 K (NF 1.2867 dB), and a swapped hot and cold source fails.

S11 with and without a 50 ohm port on rf_out, at 2.44 GHz and maximum gain:

| Corner | one-port, 150 fF only (dB) | two-port, 50 ohm on rf_out (dB) |
|---|---|---|
| tt | -18.03 | -17.92 |
| ss | -20.75 | -20.69 |
| ff | -14.03 | -14.00 |

At the maximum-gain end the 50 ohm port reads S11 only 0.03 to 0.11 dB worse, because M2's common gate isolates the input from the output at this setting (S12 is -71 to -77 dB). This table and the two lines after it are from the committed sizing (`make signoff` and `make op`); the Y-factor and IIP3 checks are from the earlier runs. The design review saw 1.6 dB at mid-span, which the gain-control bench will cover with the one-port run.

P1dB against the sizer's swing model at tt: the transient gives -16.38 dBm and the schematic prediction is -15.92 dBm, 0.46 dB apart (`make op` on the committed sizing). The span against the sizer's span table at vctl_min 0.480 V: 14.61, 12.41 and 19.81 dB from the bench against 14.03, 12.12 and 19.63 dB from the model at tt, ss and ff.

IIP3 at ss worked by hand from the printed DFT at -44 dBm a tone: the tone at 2.43 GHz leaves at -28.135 dB and the product at 2.41 GHz at -104.564 dB (the larger of the two products). IIP3 = -44 + (104.564 - 28.135) / 2 = -5.786 dBm, as printed (-5.7856).

## IIP3 and the 3 to 1 slope

The products of this block do not follow a 3 to 1 line over any span of levels that the transient resolves. At tt with reltol 1e-7 the products lie at -109.6, -100.7, -88.2 and -66.6 dB for -49, -44, -39 and -34 dBm a tone, so the slope runs 1.8, 2.5 and 4.3 from pair to pair. At ff they rise 4.5 times as fast as the tones between -44 and -39 dBm. The low-level values are near the transient's floor (they moved by 3 to 9 dB between reltol 1e-5 and 1e-7), and the steep rise above -40 dBm is the onset of higher-order terms well before compression. The bench therefore refuses IIP3 at tt and ff. On the committed sizing, with lna_bias in the block and the xhigh_po coefficients restored, the slope from -44 to -39 dBm is 2.51 at tt, 2.81 at ss and 2.46 at ff, so the bench gives IIP3 at ss, -5.59 dBm, and refuses it at tt and ff, where IIP3 taken at a single level (-44 and -39 dBm) is -6.36 and -5.22 dBm at tt and -7.13 and -5.88 dBm at ff (`make signoff`). On the sizing before (no junctions, M1 30 fingers), the slope was 2.35, 2.60 and 5.15 and the bench refused all three. The stretch row is on the pending list with these figures.

## The half_pmos fault

`tests/cases/half_pmos.patch` halves M2's width (30 fingers in place of 60) with its replica unchanged, so gm2 halves at every setting. As the design review foresaw, the minimum-gain end falls further than the maximum-gain end and the range widens: 19.49, 17.47 and 24.49 dB at tt, ss and ff against 14.57, 12.37 and 19.75 dB (signoff's fault run of `make signoff`, on the patched schematic with lna_bias and the xhigh_po coefficients restored). The worst S11 over the span moves by under 0.11 dB (-15.28, -18.62 and -11.85 dB against -15.38, -18.61 and -11.88 dB), because the cascode isolates the input. No gain-control row breaks, so the fault stays listed as a miss.

## The wide_input fault

`tests/cases/wide_input.patch` doubles M1's width (76 fingers in place of 38, with the junctions of 76 fingers) in a copy of the schematic. signoff's fault run of the row s11 simulates its 30 samples at tt, where S11 stays under -10 dB (-12.34 dB at worst, against -14.48 dB without the fault), so the fault is not caught and stays on the pending list. Without mismatch the patched schematic gives -15.37 dB at tt, -13.57 dB at ss and -15.50 dB at ff against -15.97, -19.63 and -12.41 dB unpatched (`benches/run.tcl -corner C -netlist FILES sp` on a patched copy of `schematic/`). A wider M1 raises both gm and Cgs, so the real part of the input impedance, gm Ls / Ct, moves much less than the device size. Before lna_bias went in, the same patch gave -9.61 dB at ss.
