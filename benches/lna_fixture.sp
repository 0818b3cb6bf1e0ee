* lna in its bench, filled in by the bench runner (lit::bench) for one corner: the supplies, the
* stand-in references, the package parts with their loss, the pads and the load. Every bench deck
* includes it and adds its own source or ports at node p, the source side of Lg.
vdd vdd 0 {VDD}
vss vss 0 0
vctl vctl 0 {VDD}

* ideal references into replica devices that stand in for lna_bias until it exists; their current
* follows the specification's stand-in for the bias cell's spread at this corner
ib1 vdd vgd {IB1}
xmcd vgd vdd dd vss sky130_fd_pr__nfet_01v8 W={W1F} L={L1} nf=1
xmd dd vgd vss vss sky130_fd_pr__nfet_01v8 W={W1F} L={L1} nf=1
* the gate-bias line is quiet at RF, as the bias cell's filter will make it
rbf vgd vg1 100k
cbf vg1 vss 100p
ibr vdd vbn {IREF}
xmr vbn vbn vss vss sky130_fd_pr__nfet_01v8 W={REFW} L={REFL} nf=1

* the block, with the spirals' resistance of this corner
xdut rf_in rf_src rf_out vg1 vbn vctl vdd vss lna rt1={RT1} rdc1={RDC1} rt2={RT2} rdc2={RDC2}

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
