* lna_amp operating point at one corner, filled in by lit::op
.include {HEADER}
.include {SCHEMATIC}
.include {INDUCTOR}
.temp {TEMP}
.option savecurrents

vdd vdd 0 {VDD}
vss vss 0 0
vctl vctl 0 {VDD}

* ideal references into replica devices that stand in for lna_bias
ib1 vdd vgd {IB1}
xmcd vgd vdd dd vss sky130_fd_pr__nfet_01v8 W={W1F} L={L1} nf=1
xmd dd vgd vss vss sky130_fd_pr__nfet_01v8 W={W1F} L={L1} nf=1
ibr vdd vbn {IREF}
xmr vbn vbn vss vss sky130_fd_pr__nfet_01v8 W={REFW} L={REFL} nf=1

xdut rf_in rf_src rf_out x vgd vbn vctl vdd vss lna_amp

* tank spirals, and the package parts as ideal inductors
xl1 x vdd vss inductor w={W1} s={S1} d={D1} nr_r={N1} ind={LT1} r={RT1} rdc={RDC1} cs={CS1} cox={COX1} rsub={RSUB1}
xl2 rf_out vss vss inductor w={W2} s={S2} d={D2} nr_r={N2} ind={LT2} r={RT2} rdc={RDC2} cs={CS2} cox={COX2} rsub={RSUB2}
lls rf_src vss {LS}
llg p rf_in {LG}
rs p vss 50

.control
{XHIGH}
op
let idd_ma = -i(vdd) * 1000
let i_m1_ma = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] * 1000
let i_m2_ma = @m.xdut.xm2.m{M2MODEL}[id] * 1000
let i_rep_ma = @m.xdut.xm2r.m{M2RMODEL}[id] * 1000
let v_x = v(x)
let v_d1 = v(xdut.d1)
let v_g1 = v(xdut.g1)
let v_vg2 = v(xdut.vg2)
let v_nc = v(xdut.nc)
let m1_margin = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m1c_margin = @m.xdut.xm1c.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1c.msky130_fd_pr__nfet_01v8[vdsat]
let mcap_margin = @m.xdut.xmcap.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcap.msky130_fd_pr__nfet_01v8[vdsat]
echo BEGIN FIGURES
print idd_ma i_m1_ma i_m2_ma i_rep_ma v_x v_d1 v_g1 v_vg2 v_nc m1_margin m1c_margin mcap_margin
echo END FIGURES
.endc
.end
