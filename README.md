# litlna-sizer

litlna-sizer is a Tcl package (`package require litlna`) that sizes low-voltage, inductively degenerated CMOS LNAs on SKY130. Its first block is a folded-cascode LNA for 2.40 to 2.48 GHz at 1.2 V. An NMOS input device M1 with its cascode M1c feeds an interstage tank at node x, and a common-gate PMOS M2 passes the signal current into the output tank that drives a 150 fF mixer input. The gate voltage of M2 comes from a replica and sets the gain. A constant-gm cell biases the block.

The amplifier cell `lna_amp` (every transistor and capacitor of the amplifier, without the spirals and the bias cell) is sized by `lit::size`, drawn in Magic from that sizing and passes DRC, LVS and extraction in sign-off. The sizing method and its check against simulation are in [doc/sizing.md](doc/sizing.md), and the cell and its operating point in [doc/lna_amp.md](doc/lna_amp.md). The constant-gm bias cell `lna_bias` is sized by `lit::bias`, simulated with its own benches and described in [doc/lna_bias.md](doc/lna_bias.md). It is drawn in Magic with its emitter pair `bias_pnp` as a cell of its own; both pass DRC, LVS and extraction in sign-off, and sign-off runs its bias, loop and power-up benches on its extraction. Everything else of the first release is listed in `signoff/pending`.

## Set-up

The flow runs on a machine with Magic, netgen, ngspice, KLayout, Tcl 8.6 and the SKY130 PDK in the folder that `$PDK_ROOT` names.

```
make          # gm/ID tables, sizing, schematic, layout and operating point of the default block
make test     # unit tests, the whole build, sign-off, then the specifications of tests/cases
```

`make gmid`, `make size` (sizing and the schematics of lna_amp, lna_bias, bias_pnp and lna), `make diffusion` (the generator's stripe widths, below), `make layout`, `make allowance`, `make extracted`, `make op`, `make doc` and `make signoff` run one step each, and each builds what it needs first, so any of them works on a fresh clone. `make op` also runs the sized schematic's benches against the sizer's prediction: the small-signal response at the specification's band and centre (it fails when the band centre is more than 5 % off), the noise terms of every device, the one-tone P1dB (it fails when it is more than 1.5 dB from the swing model) and the gain-control sweep (it fails when the range or S11 misses its row, or the span model is more than 1 dB from the sweep at vctl_min). `make layout` draws lna_amp, bias_pnp, lna_bias and the tank spirals spiral_l1 and spiral_l2, adds the inductor marker to each spiral's GDS and reads each spiral back from it, and fails when the read-back differs from the sizing (`flow/readback.tcl`). `make allowance` extracts lna_amp with resistance (`signoff extract`), writes the layout's capacitance and route resistance at the nodes the sizer models, and fails when they differ from the committed `layout/allowance.tcl` by more than 10 % (`tclsh flow/allowance.tcl -write` replaces it). `make extracted` runs the AC and noise deck on that extraction beside the schematic and the prediction, with S11 over the whole band (both edges and every sweep point between them) and its worst point; it fails when a transistor's ad, as, pd or ps in the schematic differs from the sum over its extracted fingers, and it gives the output noise of both netlists at ss by device and, on the extraction, by the net of each wire resistor (doc/lna_amp.md, Where the layout's noise comes from). `make bias-table` characterises lna_bias at every corner into `models/lna_bias_table.tcl`, which the default specification names (`reference table FILE`; a specification without a characterised bias cell states a `placeholder reference` instead). Because the sizer sizes lna_bias with the block, a change of the sizer or of the bias cell is followed by `make size` and `make bias-table` in turn until the table and the sizing stop moving (see doc/sizing.md, Method). `tclsh flow/bias_char.tcl` prints the three characterisation tables of doc/lna_bias.md (reference current, loop and power-up at every signed-off corner at -40, 27 and 85 C and at the other corners) from the extraction that `signoff extract signoff/lna.toml lna_bias --to build/extbias` writes. `make bench` runs the long form of the signoff benches (below) at tt, ss, ff, sf and fs, each with 30 mismatch samples from seed 7, and writes `build/bench/table.md`; it is not part of `make test`. `make axes` runs the benches of `make op` on the default specification and on every specification of `tests/cases` (`spec_*` and `axis_*`, the points along the accepted axes of load, pads, band centre and current), each in its own folder under `build/axes`, and writes their figures and verdicts to `build/axes/table.md` (`tclsh flow/axes.tcl`); a case that the models do not hold is a row marked as a miss there, not a failure of the target, and the target is not part of `make test` (a few minutes with `make -j3 axes` on six cores). `make doc` writes the device table of `doc/lna_amp.md` from the sizing, and `tclsh doc/pads.tcl` the pad tables of `doc/pads.md` from the kit's files.

Another specification is built in its own folder with `make SPEC=FILE BUILD=DIR`, for example `make SPEC=tests/cases/spec_current4.tcl BUILD=build/cases/spec_current4 layout`. `make cases` does that for every `tests/cases/spec_*.tcl` and judges each drawn cell with signoff's drc, lvs and pex (`signoff run signoff/lna.toml --only drc,lvs,pex -D build=DIR -D variant=-NAME`). `make test` runs it too. A specification that cannot be read, a missing or garbled gm/ID table, and an option that is not a number each stop the command with one message that names it, and leave no partial output. In tclsh, the package is found with `lappend auto_path tcl` (or `TCLLIBPATH=tcl`):

```
lappend auto_path tcl
package require litlna
lit::spec load specs/ism24.tcl
lit::gmid build -device nfet_01v8 -corners {tt ss ff sf fs}
lit::size -topology folded -f0 2.44e9 -vdd 1.2 -idd 6e-3
lit::spiral -L 3n -layers {met4 met5} -report q
lit::netlist -out build/lna.spice
lit::bench {s11 gain nf p1db gainctl} -corners all -mc 30 -seed 7
```

`lit::netlist` writes the top cell lna to the file that `-out` names and the cells that it holds beside it (`build/lna.lna_amp.spice`, `build/lna.lna_bias.spice` and `build/lna.bias_pnp.spice`), each whole or not at all. `lit::bench` takes row names of the loaded specification, bench names (`sp`, `ac`, `noise`, ...) for every row that a bench measures, and `f0` for f0_prediction. It says which benches it runs, prints a line as each run ends (runs done of the total, failures so far, the last run) and writes `build/bench/table.md`. The session's long form is 775 runs and took 33 minutes on the default 2 workers (`-workers`) on a fresh clone, on the sizing before the present one (not timed again); `make bench` runs every row, 1240 runs (29 minutes on six workers on the present sizing). `lit::gmid lookup -device nfet_01v8 -corner tt -l 0.15 -vds 0.6 -gmid 10 -quantity ft` reads one figure from a table.

`lit::gmid build` runs one ngspice process per corner, each in its own folder under `build/gmid/run`, and writes `build/gmid/DEVICE_CORNER.tsv`. A table holds id, gm, gds, cgg, cgs, cgd, cdd, vth, the drain junction capacitance cbd and the drain noise current density (A/sqrt(Hz) at 1 GHz) of a reference device of 10 fingers of 4 um, with its source and drain junctions as the layout generator draws them (below), for VGS from 0 to 1.8 V in 10 mV steps, VDS of 0.1, 0.2, 0.3, 0.6, 0.9 and 1.2 V and L of 0.15, 0.18, 0.25, 0.35 and 0.5 um (lengths under the device's minimum are left out). Values are magnitudes. ngspice's BSIM4 leaves the overlap capacitances out of the cgg, cgs, cgd and cdd that it reports, so at every point the deck also runs two AC analyses at 1 GHz, 1 V on the gate and then 1 V on the drain: the table's cgg and cgd are the gate currents of those runs (overlaps in), cgs is BSIM4's with the rest of the gate's overlap, and cdd is the drain current of the second run less the junction, which stays in cbd. A lookup interpolates along the falling branch of gm/ID at a length of the table, linearly between the two nearest VDS values, and refuses anything outside the table.

Every transistor of the schematics carries ad, as, pd and ps as the kit's generator draws it: nf + 1 diffusion stripes across the finger width, in the parts that the layout draws (M2 as two halves, lna_bias's MP3 and MP4 in two parts and each device of its input pair as two halves), with the stripes at both ends on the terminal that the layout puts there. The stripe widths come from `models/diffusion.tcl`, which `make diffusion` writes (`flow/diffusion.tcl`: Magic draws and extracts a one- and a two-finger device of every device and length that the sizer can use, at two finger widths, and the widths must agree); `lit::diffusion` reads it and refuses a device or length that it does not hold.

`lit::spiral` gives the square spiral of best Q at f0 for an inductance, in met5 alone or in met4 and met5 in parallel, within the specification's bounds on outer size, inner hole and self-resonance, with its stated model (L, R at DC and at f0 at each corner, capacitance to substrate, Q and self-resonance). Every kit value comes from the kit's files. The sizer builds both tanks from it, and [doc/spirals.md](doc/spirals.md) gives the model, a hand check and the study of met5 against met4+met5.

## Benches

The cell `lna` (lna_amp with lna_bias and its two spirals, `schematic/lna.spice`) is measured by the op, sp, ac, noise, gainctl, p1db and iip3 benches, and lna_bias alone by the bias, loop and powerup benches, each a deck template under `benches/` that one runner fills for a corner: `tclsh benches/run.tcl [-corner NAME] [-seed N] [-form short|long] [-temp C] [-netlist FILES] BENCH` prints the bench's figures as `name = number` lines, and fails with one message when a run fails or a figure is missing or garbled. signoff calls it as a command bench, and `lit::bench` (`flow/bench.tcl`) for the long form. Every deck restores the temperature coefficients of the kit's xhigh_po resistors, which ngspice 45 drops (see [doc/lna_bias.md](doc/lna_bias.md)), and the runner fails when ngspice does not report them on every resistor body. [doc/benches.md](doc/benches.md) describes the benches and gives their figures.

## Sign-off

Sign-off needs the `signoff` command of this machine, which judges the build against the locked specification in `signoff/lna.limits.toml`. A block is signed off only when the last line of `signoff run signoff/lna.toml` reads `SIGNOFF PASS`. Until then it ends with `SIGNOFF OPEN`, and every open item stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Holds |
|---|---|
| `tcl/litlna` | the package |
| `specs` | the default specification |
| `flow` | the scripts behind `make gmid` and `make size`, and the spiral read-back check of `make layout` |
| `layout` | Magic Tcl for every cell, and the KLayout Python that adds the inductor marker and reads a spiral back |
| `schematic` | the committed schematics of `lna_amp`, `lna_bias`, `bias_pnp` and `lna`, as `lit::netlist` writes them, and the device-free schematics of the spirals |
| `benches` | ngspice deck templates, the bench runner `run.tcl` and the comparison runners of `make op` |
| `signoff` | sign-off configuration, the locked limits and the pending list |
| `models` | `inductor.spice`, the spiral subcircuit that every bench deck instantiates, `lna_bias_table.tcl`, the bias cell's characterisation, and `diffusion.tcl`, the stripe widths of the kit's MOSFET generator |
| `doc` | design notes and the design review |
| `tests` | tcltest unit tests, with own inputs in `tests/cases` |
