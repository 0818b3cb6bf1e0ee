# litlna-sizer

litlna-sizer is a Tcl package (`package require litlna`) that sizes low-voltage, inductively degenerated CMOS LNAs on SKY130. Its first block is a folded-cascode LNA for 2.40 to 2.48 GHz at 1.2 V. An NMOS input device M1 with its cascode M1c feeds an interstage tank at node x, and a common-gate PMOS M2 passes the signal current into the output tank that drives a 150 fF mixer input. The gate voltage of M2 comes from a replica and sets the gain. A constant-gm cell biases the block.

The amplifier cell `lna_amp` (every transistor and capacitor of the amplifier, without the spirals and the bias cell) is sized, drawn in Magic and passes DRC, LVS and extraction in sign-off. Its hand calculation and operating point are in [doc/lna_amp.md](doc/lna_amp.md). Everything else of the first release is listed in `signoff/pending`.

## Set-up

The flow runs on a machine with Magic, netgen, ngspice, KLayout, Tcl 8.6 and the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`).

```
make          # schematic, layout and the operating point of the default block
make test     # unit tests, the whole build, then sign-off
```

`make layout`, `make schematic`, `make op` and `make signoff` run one step each. In tclsh, the package is found with `lappend auto_path tcl` (or `TCLLIBPATH=tcl`).

## Sign-off

Sign-off needs the `signoff` command of this machine, which judges the build against the locked specification in `signoff/lna.limits.toml`. A block is signed off only when the last line of `signoff run signoff/lna.toml` reads `SIGNOFF PASS`. Until then it ends with `SIGNOFF OPEN`, and every open item stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Holds |
|---|---|
| `tcl/litlna` | the package |
| `layout` | Magic Tcl for every cell, and the sizes file that the layout and the schematic read |
| `schematic` | the schematic of `lna_amp` and the script that writes it |
| `benches` | ngspice decks and their runners |
| `signoff` | sign-off configuration, the locked limits and the pending list |
| `doc` | design notes and the design review |
| `tests` | tcltest unit tests, with own inputs in `tests/cases` |
