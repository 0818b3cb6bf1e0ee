* lna in its bench, filled in by the bench runner (lit::bench) for one corner: the supplies, the
* package parts with their loss, the pads and the load. Every bench deck
* includes it and adds its own source or ports at node p, the source side of Lg.
vdd vdd 0 {VDD}
vss vss 0 0
vctl vctl 0 {VDD}

* the block, with the spirals' resistance of this corner
* (the noise bench takes lna_taps, a copy whose inner nets vg1 and vbn are also ports)
xdut rf_in rf_src rf_out vctl vdd vss {TAPS} {DUT} rt1={RT1} rdc1={RDC1} rt2={RT2} rdc2={RDC2}
{OPSTART}
* a 1 Gohm path from every node to ground (1 nA at 1 V) keeps Newton off the false solutions of the
* kit's voltage-dependent xhigh_po resistor, where an emitter node ran to hundreds of volts
.option rshunt=1e9

* Ls, the bond wire to ground, and Lg, the chip inductor at the input, each with its loss at f0
lls rf_src s1 {LS}
rls s1 vss {RLS}
llg p1 rf_in {LG}
rlg p rf_in_lg {RLG}
vlg rf_in_lg p1 0
* pad and routing capacitance of the bonded pins, and the mixer's input as the load
cpi rf_in vss {CPIN}
cps rf_src vss {CPSRC}
cload rf_out vss {CL}
