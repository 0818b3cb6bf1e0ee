Design review
=============

The table keeps the findings against the plan of the LNA, one row for each failing case, with its severity, the fix taken (or the reason there is none) and the test or run that covers it, or the later step that will.
Rows R1 to R11 were worked with the kit's models in small ngspice and Magic runs. Rows C1 to C6 were found by reading the plan, and of these only C4 and C5 have since been simulated, on the operating-point bench of lna_amp.
Rows R12 to R16 come from a second review of the landed block, which ran the sized schematic and the committed lna_amp through the project's AC deck and through ngspice runs of its own, and changed the plan on that evidence.
Rows R17 to R23 come from a third review, which ran the user's session, the notes' figures and other specifications on the committed design.
Figures marked "rough model" come from a quick sizing made for the review and not from the project's sizer, and no requirement was eased for any row.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Turning the gain down detunes the input match through the Cgd of M1.
       With the match made at the maximum-gain end at tt, node x rises from about 100 to 290 ohm as gm2 falls, the gate-to-drain gain of M1 grows from about 3 to 11, and 60 to 350 fF of Miller capacitance appears at the input.
       Worst in-band S11 goes from -16 to -18 dB up to -3 dB at 10 dB of control, and to +0.3 dB deeper in the span where Re(Zin) turns negative (rough model).
     - Blocks gainctl_s11 and puts stability at risk.
     - A cascode M1c (nfet_01v8, gate on vdd) between M1 and node x, so the drain of M1 sees the 1/gm of M1c at every gain setting.
       M1c is in lna_amp now.
       The sizer checks S11 at every step of the span, and a PMOS steering pair that keeps gm2 + gm3 constant at x is the fallback if the cascode costs too much noise.
     - The gainctl bench, which also prints the least Re(Zin) in band and fails unless it is positive.
       It runs on the schematic in step 5 (benches) and on the extraction in step 7 (layout and extraction).
   * - R2
     - Supply current goes over 6 mA.
       At a fixed vctl the current of M2 follows process and supply (x1.50 at ff, -40 C, 1.26 V), the ΔVEB/R reference moves from x0.72 to x1.52 over process, temperature and resistor corners, and M1 runs 18 % above its diode copy because the two VDS differ.
       With the starting budget the total reaches 6.02 to 6.14 mA at ff, 6.5 mA at ss with res low and 7.65 mA at ff, 85 C, 1.14 V.
     - Blocks idd.
     - The maximum-gain current of M2 comes from a replica.
       vctl drives an NMOS whose current is capped by a copy of the reference and flows into a diode-connected PMOS copy of M2 that sets the gate of M2.
       The cascode of R1 brings the VDS of M1 close to that of its diode, and the sizer budgets every branch at its worst corner, crossings included.
     - The sizer budgets every branch at the worst corner of the specification, crossings included, and refuses a design whose predicted supply current passes 6 mA anywhere (``tests/size.test``).
       The operating-point bench of lna_amp runs at every corner, crossings included.
       The signoff op bench with mismatch comes in step 5 (benches) and the long runs in step 9 (corner closure).
   * - R3
     - The PMOS current sources of the bias cell run out of headroom when cold.
       VEB at 40 uA is 0.88 V at -40 C, and pfet_01v8 sources at L of 0.25 um or more need 1.06 to 1.16 V of VSG, while the loop can give at most 1.03 V at ff and 0.95 V at ss, -40 C, 1.14 V.
       The reference then collapses at a signed-off corner.
     - Blocks every row at ff.
     - The PMOS devices of the bias cell are pfet_01v8_lvt, which need a VSG of 0.60 V at ff, -40 C and 0.78 V at ss, -40 C (20/0.5 um).
       The bias bench prints the output margin of the loop to both rails.
     - The bias bench (.op) at ff and at ss, -40 C, 1.14 V, in step 6 (bias cell).
   * - R4
     - P1dB is set by the signal current and not by headroom.
       At -20 dBm a matched input carries 0.632 mA peak, and with wT/w0 of 6 to 8 that becomes 4 to 5 mA peak in M1 (3 mA DC) and 3.4 to 4.2 mA peak in M2 (1.5 to 2.2 mA DC), which bounds P1dB at -23.5 to -26 dBm.
       A transient on a rough model read -11 dBm at tt, so the figure is disputed and the design takes the lower bound as the risk.
     - Blocks p1db.
     - PCSNIM input, with a MIM capacitor Cex from the gate to the source of M1 that lowers the current gain to about 3 and Lg to about 5 nH (*Design of Tunable Single Band and Concurrent Low Noise Amplifier*, section 2.5.1).
       The sizer keeps the peak signal current at -20 dBm under 0.6 of the DC current of M1 and of M2 at their worst corners.
     - Superseded by R12: the peak-current bound is gone, and the sizer holds a model of the output swing instead.
       The one-tone transient of the sized schematic (``benches/run_p1db.tcl`` in ``make op``) gives -16.38, -16.12 and -16.86 dBm at tt, ss and ff.
   * - R5
     - The noise source is not at 290 K at every corner.
       In ngspice 45 a dtemp written as an expression of temper (``dtemp={290-(temper+273.15)}``) gives the resistor zero noise with no warning, and a numeric dtemp fixed for 27 C puts the source at 348 K at ss and 223 K at ff.
       Both NF methods then shift together and nf_gap stays near zero, so a true 4.3 dB at ff reads 3.91 dB and passes.
     - Lets an NF failure through.
     - Every bench is a signoff ``command`` bench, and the bench runner fills the deck for the corner with a numeric dtemp taken from SIGNOFF_TEMP.
       The noise bench prints the noise temperature of the source resistor and fails unless it is 290 K within 0.5 K.
     - The noise bench at -40, 27 and 85 C in step 5 (benches).
   * - R6
     - The spiral LVS stand-in cannot run as first drawn.
       A spiral cell with the Magic ``device`` property still joins its two terminals (``equiv A B`` in the .ext), ext2spice drops or shorts the instance, and a parent wire laid over the spiral merges into its net.
       A clean lna_core then fails with vdd joined to x and rf_out to vss, and shorted_turn cannot turn a pass into a fail.
     - Blocks the flow and would hide shorts.
     - The stand-in extracts lna_core and lna with each spiral replaced by an abstract that holds only its two terminal pads, each a separate port.
       A geometric check fails on any met3 to met5 shape under the marker that is not part of the spiral, and w, s, d and nr_r are read back from the full drawing.
     - ``make lvs-own`` on a clean copy, on a copy with a met4 strap across L2 and on the shorted_turn copy, in step 7 (layout and extraction).
   * - R7
     - A shorted turn in L1 may fail neither re-simulated row.
       In one rough model, halving L1 left the gain at 19.1 dB and moved the peak by 2.9 %, because L2 and the input network hold the peak, while another rough model saw 9 dB and 14 %.
       The same short in L2 gave 9.9 dB and a peak at 3.36 GHz.
     - Could let the planted fault through.
     - The planted shorted_turn goes into L2, the output tank that sets the band centre.
       A second fault shorts a turn of L1, and whatever of LVS, gain and f0 it does not fail is listed as a miss.
     - ``lit::resim`` and ``make lvs-own`` on both patched copies in step 7 (layout and extraction).
   * - R8
     - A 50 ohm port on rf_out makes S11 read 1.6 dB better at mid-span than the real 150 fF load gives, which can hide a gainctl_s11 miss.
     - Degrades margin.
     - S11 and gainctl.s11_max_db come from a one-port run with only the 150 fF on rf_out, and S12 comes from a separate two-port run.
     - The sp bench run both ways at one point and compared in the bench notes, in step 5 (benches).
   * - R9
     - The half_pmos fault cannot break a gain-control row.
       Halving M2 halves gm2 at every setting, so the maximum-gain end drops by about 1.2 dB and the minimum-gain end by about 4.8 dB, and the range grows from 10.0 to 13.5 dB (rough model).
       The cascode keeps S11 where it was.
     - The planted fault may stand as a miss.
     - No change to the design.
       The fault entry comes with step 5, and if no row breaks, it stays listed as a miss with this reason.
     - The gainctl bench on a clean and on a patched copy in step 5 (benches).
   * - R10
     - The stretch row bias_spread conflicts with a ΔVEB/R reference, whose current moves by -28 % to +32 % over corners and temperature.
     - Stretch row expected to stay unmet.
     - None to the binding design.
       A VEB/R term flattens the current at some cost in gm constancy, and step 6 tries it as a recorded attempt.
     - The bias bench at every corner and at -40, 27 and 85 C in step 6 (bias cell).
   * - R11
     - CI time is close to the 60 minute limit on 2 cores.
       About 200 ngspice runs (30 samples on three rows, transients and three fault copies) each load the models, which takes 3.7 s when they are included directly and 13.6 s through ``.lib``.
     - Risks CI time.
     - The signoff benches stay short and the long characterisation stays outside CI.
       Every step ends with a closing note that gives the CI time.
     - The CI time in the closing note of each step.
   * - C1
     - No bench powers the bias cell up, so a cell that stays in its zero-current state can pass every row, because .op and .dc find the live solution.
       A loop that rings after power-up is missed as well.
     - Could pass a dead or ringing bias cell.
     - A transient bench of lna_bias on the extracted netlist, with vdd ramped from 0 V both fast and slow and no initial operating point, at every corner and at ss, -40 C, 1.14 V.
       The current must settle to the value the .op gives.
     - Not built yet.
       The bias cell comes in step 6, and until then the case is listed in signoff/pending.
   * - C2
     - The sizer allows for pad capacitance at rf_in, but the benches have no pad or ESD, so S11 is signed off without them.
       As an example, 0.5 pF at rf_in turns a perfect match into about -9.5 dB (estimate).
     - Lets an S11 failure through.
     - The pad and ESD capacitance at rf_in and rf_src are stated in the specification file, and the sizer and every bench deck use the same values.
       The datasheet prints them.
     - Not built yet.
       The specification file comes in step 2 (spec and gm/ID) and the benches in step 5, and until then the case is listed in signoff/pending.
   * - C3
     - The spiral loss has no temperature or substrate term.
       Metal resistance is about 20 % higher at 85 C and the substrate loss is taken as zero, so gain and NF pass too easily at ss.
     - Lets gain and NF failures through at ss.
     - The r of the inductor model gets a temperature coefficient for the metal and high and low corner values, and a stated substrate resistance is placed in series with the oxide capacitance.
       The sizer and the extracted netlists use the same terms.
     - Built in ``lit::spiral`` with the sizer on it.
       The winding's resistance takes the kit's sheet resistance at each corner's resistor setting and the kit's tc1 and tc2 at its temperature, and each end has half the oxide capacitance in series with a substrate resistance from a stated conductance per area.
       At ss the Q of L1 falls from 4.84 to 3.92 and of L2 from 3.32 to 2.71 (``lit::spiral::model`` on the spirals of ``make size``), and ``tests/spiral.test`` holds the temperature and corner terms to hand figures.
       The substrate conductance is an assumption of this project, and no drawn spiral has been extracted yet, so the case stays listed in signoff/pending.
   * - C4
     - The M2 replica has almost no headroom at ss, -40 C, 1.14 V.
       A diode-connected pfet_01v8 over two stacked NMOS devices leaves Mcap out of saturation at that crossing.
     - Breaks the maximum-gain current at a crossing.
     - Found true and fixed in lna_amp in step 1.
       M2 and M2r are pfet_01v8_lvt at L = 0.35 um, and Mctl and Mcap are 16 um wide, so that Mcap stays in saturation at that crossing.
     - The operating-point bench of lna_amp at ss, -40 C, 1.14 V in step 1.
       On the hand-sized lna_amp (commit 383755e), pfet_01v8 at L = 0.15 um for M2 and M2r gave v(nc) = 0.080 V, a saturation margin of -0.055 V for Mcap and 0.91 mA in M2, where pfet_01v8_lvt gave +0.095 V and 1.47 mA.
       The sizer now keeps 50 mV of Mcap headroom at every corner, and on the sized block ``make op`` gives a Mcap margin of 0.214 V at ss_cold and 0.128 V at ss_reslow, the least of all corners.
   * - C5
     - The current budget goes over 6 mA at a crossing.
       The reference rises to x1.54 with fast transistors, low resistors and 85 C (x1.53 with slow ones), and 4.5 mA x 1.54 = 6.9 mA.
     - Blocks idd.
     - The sizer budgets the typical current so that the worst corner of the specification, crossings included (x1.54 at ff_hot from lna_bias's table), stays under 6 mA with 5 % for mismatch.
     - The operating-point bench of lna_amp in step 1.
       On the sized block ``make op`` gives 3.72 mA at tt and 5.55 mA at ff_hot, the greatest of all corners, before mismatch.
       The op bench at the crossings in step 9 (corner closure) takes the rest.
   * - C6
     - Nothing keeps the metal fill or routing of a shuttle out of the spirals.
       Fill can land in the spiral centres and below the turns, and a router can run met1 and met2 underneath.
     - Lowers Q and shifts L once the block is placed on a shuttle.
     - The fill-block layers of the PDK cover each spiral with a stated margin, and the LEF carries obstructions on every metal layer there.
       One test checks that the fill script of the PDK leaves that area empty.
     - Not built yet.
       The spirals come in step 4, the layout of lna in step 7 and the LEF in step 8 (hand-over views), and until then the case is listed in signoff/pending.
   * - R12
     - The peak-current bound of R4 is the wrong stand-in for P1dB.
       A one-tone transient of the sized schematic (1 dB steps, fundamental by DFT over the last 10 periods, small-signal gain within 0.02 dB of the AC result) gave an input P1dB of -14.4, -14.1 and -13.75 dBm at tt, ss and ff, set by the swing at rf_out (about 1.28 V peak), and over every sizing tried the input P1dB was close to 12.9 dBm minus the gain in dB.
       The bound of 0.6 holds the current gain of the input stage at 1.73, and M1 then gives 65 to 69 % of F - 1, for an NF of 4.21 dB at tt and 5.13 dB at ss.
     - Blocks nf.
     - The peak-current bound is dropped.
       The sizer models the output swing and keeps a stated P1dB margin, picks the least NF at the worst signed-off corner, carries M1c in its noise model and sizes the split of the current between M1 and M2.
     - ``make op`` runs the one-tone transient (``benches/run_p1db.tcl``) at tt, ss and ff against the swing model, which agree within 1.24 dB (the bench fails past 1.5 dB), and the ``.noise`` terms of every device (``benches/run_noise.tcl``) at tt and ss beside the model's, in the sizing notes.
       The sizer picks the least NF at the worst signed-off corner with P1dB 1.5 dB above its row at every corner, crossings included, and the sized schematic simulates NF of 2.06, 2.75 and 1.42 dB at tt, ss and ff (``benches/run_ac.tcl``), 0.25 and 0.26 dB under the model at tt and ss.
       ``tests/size.test`` holds the P1dB bound just past its margin in both orders, the swing model against a hand figure and the current split at both ends of its range.
   * - R13
     - An extraction with capacitance only hides the wiring.
       The committed lna_amp, extracted by signoff with its default capacitance-only setting, simulated an NF of 4.56 dB and f0 2.9 % low at tt, and with wire resistance 5.95 dB and 4.6 % low.
       The single-cut vias at the x pin carry 7 to 10 times the kit's current limit.
     - Lets nf, gain and f0 failures through, and is a reliability risk.
     - Every cell that carries RF is extracted with resistance.
       The layout generator sizes vias and wires from the worst-corner current of each branch with the limits of the kit's LEF, and the sizer takes the layout's parasitics back from the last extraction.
     - lna_amp is extracted with resistance in signoff (``parasitics = "rc"``), redrawn as an RF layout, and its generator sizes every via array and wire on a DC path from the worst-corner current with the limits of the kit's tech LEFs and refuses a drawing under them (``tests/amp_layout.test``).
       ``make extracted`` runs AC and noise on the rc extraction at tt, ss and ff: f0 4.3 to 4.7 % under the schematic, gain 0.7 to 2.5 dB lower and NF 0.5 to 1.0 dB higher, on a schematic that now carries the junctions as drawn. M2's partial met1 and met3 drain straps took the coupling from x to rf_out from 47 to 27 fF, and the cell holds a 0.5 pF vdd to vss MIM. The three goals of the RF layout step are missed and stay on the pending list.
       ``make allowance`` feeds the layout's capacitance and route resistance to the sizer (``layout/allowance.tcl``), moved to the sized devices by fits over six drawings. The loop of sizing, drawing and extracting converges in two passes: with the committed model and allowance its extraction's f0 lands 3.6 to 3.9 % under the prediction (an earlier 1.26 to 1.32 % comes back only with the extraction's junctions taken out), and with a model that also carries the diffusion junctions and overlaps within 0.72 %. That model is now committed, with M1's own clip added to the swing model, which it lacked at ss; ``make size`` runs without the allowance still, and the loop with the allowance was not run again on it (the notes of lna_amp, Layout allowance).
   * - R14
     - The binding rows are judged on lna, whose netlist is the project's own extraction, which was planned with capacitance only, and the netgen stand-in cannot match a netlist that resistance has split into NET__* pieces.
     - Lets nf, gain, s11 and f0 failures through.
     - ``lit::extract`` writes two netlists: one without resistance for the netgen stand-in, and one with resistance and the read-back spirals, which signoff simulates as the extracted netlist of lna_core and lna.
     - A test that the simulated netlist holds resistors on x, on the gate of M1 and on vg2, in step 7 (layout and extraction).
       Not built yet. lna_core and lna will be extracted by ``lit::extract``, and their ``extracted`` netlist carries resistance too, as lna_amp's does in signoff now.
   * - R15
     - The sizer's gain-control span is about 5 dB optimistic.
       It states vctl_min = 0.555 V for 12.23 dB, where the AC gain of the schematic at that vctl gives 7.3, 7.5 and 7.7 dB at tt, ss and ff, under the 10 dB row, and near the low end the gain moves about 1 dB per 10 mV.
     - Blocks gainctl_range.
     - The span model is held to an AC sweep of vctl at tt, ss and ff within 1 dB, and vctl_min keeps a stated margin given that slope.
       Tests of the span pin its computation and never take the model's span as the truth.
     - ``benches/run_span.tcl`` in ``make op`` sweeps vctl in 5 mV steps at tt, ss and ff and gives 14.61, 12.41 and 19.81 dB at the sizer's vctl_min of 0.480 V, with S11 at or under -11.9 dB at every step.
       The model is within 1 dB of the sweep at vctl_min at every corner (-0.58, -0.29 and -0.18 dB).
       vctl_min keeps a 2 dB margin on the range row at every signed-off corner, 11 to 21 mV of vctl on the measured slope of 0.96 to 1.79 dB per 10 mV.
       The review's 5 dB gap had causes outside the span model too: M2's well on x coupled x to rf_out through its drain junction, the gm/ID tables' 1 um reference fingers put Mctl's current low, and the model left out L1's DC drop on M2's VSG and M2's gds. M2's well is now on vdd, the tables use 4 um fingers, and the model carries both.
       ``tests/size.test`` (size-6.1 to 6.3) pins the computation and never takes the model's span as the truth; the gainctl bench comes with the second benches step.
   * - R16
     - Transients on a resistance-extracted netlist may not fit in CI.
       One 30 ns one-tone run took 0.63 s on the schematic and 67 to 72 s on the rc extraction of lna_amp (5188 resistors), using both cores.
       An 8-level P1dB bisection at three corners would take 37 minutes and IIP3 with two levels 26 minutes, before anything else runs.
     - Risks the CI time.
     - The RF layout step measures the run times on the rc netlist and keeps the netlist lean, with resistance only where it matters.
       The benches keep to small fixed counts of levels with short settling, and the binding rows keep all three corners.
     - On the RF layout's extraction (4501 resistors, before M2's partial met1 and the decoupling MIM; 4698 now, not measured again) at tt, AC and noise took 4.4 s against 0.2 s on the schematic, and a 30 ns one-tone transient 98.0 s against 0.9 s (``benches/run_extracted.tcl -extresist ...``, in the notes of lna_amp).
       No leaner extraction was found that holds gain and NF within 0.1 dB: Magic's tolerance changed nothing, and resistance on the RF nets alone moved the gain 4 dB. The transient benches must run on a reduced netlist that ``lit::extract`` is still to make; the CI time on 2 cores comes with the second benches step.
   * - R17
     - The block fails after extraction: lna_amp sized with the committed allowance and extracted with resistance lands 3.6 to 3.9 % under its prediction, with S11 at 2.48 GHz of -8.3 to -8.5 dB and NF 4.35 dB at ss.
     - Blocks s11 and nf after extraction.
     - Junctions as drawn in the schematics and tables, the allowance always in ``make size``, S11 over the whole band on the extraction, and the input path and node x redrawn from a .noise breakdown of the extraction.
     - Partly built. The schematics carry every transistor's ad, as, pd and ps as the generator draws it and the gm/ID tables carry the junctions and the overlaps (``make diffusion``, ``lit::diffusion``; the notes of sizing, Junctions and overlaps); ``make extracted`` holds the schematic's junctions to the extraction's, device by device, and takes S11 at 25 points over the band. On the committed sizing, without the allowance, the extraction lands 4.3, 3.8 and 4.8 % under the prediction at tt, ss and ff (7.8 to 8.7 % before the junctions went in), with S11 at worst -12.51, -11.35 and -12.84 dB over the band and NF 2.84, 3.78 and 1.94 dB. The allowance in ``make size`` and the redraw from a .noise breakdown are the next issue's.
   * - R18
     - The P1dB swing model does not hold beyond the default specification.
     - Blocks the flow for any other specification.
     - The swing model carries node x as well as rf_out and is held within 1.5 dB for every sizing that the sizer accepts, with tests/cases variants along each axis.
     - Partly built. The model carries node x and M1's own clip beside rf_out and names the limiting node, and ``make axes`` runs the benches of ``make op`` on the default and eleven specifications of ``tests/cases`` along the accepted axes (the notes of sizing, The models along the accepted axes). With the junctions in, the default holds within 1.24 dB (M1's clip was what the model lacked at ss); on the twelve sizings the model holds within 1.5 dB at tt and ff everywhere and at ss on eight, and misses at ss by 2.08 to 3.76 dB on four (spec_current4, spec_load600, axis_current3, axis_load400), each time optimistic, where M1's triode compresses earlier than the model's clip; seven of the twelve hold every check of ``make op``. Not held yet.
   * - R19
     - ngspice 45 drops the temperature coefficient of the kit's res_xhigh_po.
     - Understates idd when hot and start-up time when cold.
     - Every bench restores the combined set's coefficient with ``alter`` on each body, and the runner fails unless ngspice reports as many behavioural sources as the deck holds bodies, each read back with the corner's tc1.
     - ``tests/xhigh.test`` holds R at -40, 27 and 85 C to the kit's equations at every resistor corner (19.96, 16.98 and 14.71 kohm at nominal). The bias bench and the bias table run with it (the notes of lna_bias): the reference spreads from -43 to +57 % on the committed cell.
   * - R20
     - lna_bias's start-up looked too slow when cold: about 40 us at ss, -40 C against a 20 us window.
     - Would block the power-up row at ff.
     - The power-up bench started its uic transients from the values of the .nodeset that its operating point used, not from 0 V. The operating point now has a deck of its own, and a row of the project's own holds the settling time to half the window.
     - The power-up bench on the extraction with the coefficient acting settles in 1.02, 1.48, 0.76, 1.38 and 1.01 us at tt, ss, ff, ss_cold and ff_reshigh (``tclsh flow/bias_char.tcl`` on the committed cell), and signoff's row bias_powerup_settle judges tt, ss and ff. The start-up branch was not changed.
   * - R21
     - The gain-control span collapses at the hot, fast crossing.
     - Blocks gainctl_range at a crossing.
     - vctl_min chosen against the crossings as well, with S11 checked at every step.
     - Not built yet. The gainctl bench at the four crossings gives 4.53 dB of range at ff_hot on the committed sizing, with S11 at or under -11.85 dB everywhere (the notes of benches, Gain control at the crossings). Three attempts on earlier sizings chose vctl_min against the crossings: 0.405 V gave 9.00 dB there with the span model 3 dB optimistic; 0.375 and 0.355 V on a trial build reached 11.02 and 12.25 dB at ff_hot with S11 under -9.2 dB everywhere, but the span model then missed the sweep by 1.95 and 3.00 dB at ss, past ``make op``'s 1 dB. A fourth on the committed sizing, 0.375 V, reaches 10.51 dB at ff_hot and at least 22.77 dB elsewhere with S11 under -11.7 dB, with the model 1.80 dB over the sweep at ss (the notes of benches).
   * - R22
     - The rows s11, gain and idd are judged on their mismatch samples at tt alone.
     - Lets a failure through.
     - Rows of the project's own (s11_corners, gain_corners, idd_corners) at tt, ss and ff without samples; nf has no samples and is judged at all three already. The sizer keeps S11 a further 0.9 dB inside its row at every corner and reports an NF within 0.3 dB of its row, the amounts that mismatch took at ss in the long form.
     - ``make signoff``: -12.41 dB at ff, 26.96 dB at ss and 4.11 mA at ss at worst. ``tests/size.test`` (size-2.4) holds the NF margin's report.
   * - R23
     - Two rules for a spiral's capacitance to substrate would count it twice.
     - Would block f0_prediction in step 8.
     - One rule: the model's branch, with the spiral metal out of the extracted netlist.
     - Not built yet; ``lit::extract`` comes with lna_core.
