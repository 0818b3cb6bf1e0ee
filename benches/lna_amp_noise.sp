* lna_amp noise contributions at the band centre at one corner, filled in by lit::op
.include {HEADER}
.include {SCHEMATIC}
.include {INDUCTOR}
.temp {TEMP}

vdd vdd 0 {VDD}
vss vss 0 0
vctl vctl 0 {VDD}

* ideal references into replica devices that stand in for lna_bias
ib1 vdd vgd {IB1}
xmcd vgd vdd dd vss sky130_fd_pr__nfet_01v8 W={W1F} L={L1} nf=1
xmd dd vgd vss vss sky130_fd_pr__nfet_01v8 W={W1F} L={L1} nf=1
* the gate-bias line is quiet at RF, as the bias cell's filter will make it
rbf vgd vg1 100k
cbf vg1 vss 100p
ibr vdd vbn {IREF}
xmr vbn vbn vss vss sky130_fd_pr__nfet_01v8 W={REFW} L={REFL} nf=1

xdut rf_in rf_src rf_out x vg1 vbn vctl vdd vss lna_amp

* the sizer's spirals, package parts with their loss, pads and load
xl1 x vdd vss inductor w={W1} s={S1} d={D1} nr_r={N1} ind={LT1} r={RT1} rdc={RDC1} cs={CS1} cox={COX1} rsub={RSUB1}
xl2 rf_out vss vss inductor w={W2} s={S2} d={D2} nr_r={N2} ind={LT2} r={RT2} rdc={RDC2} cs={CS2} cox={COX2} rsub={RSUB2}
lls rf_src s1 {LS}
rls s1 vss {RLS}
cps rf_src vss {CPSRC}
llg p1 rf_in {LG}
rlg p rf_in_lg {RLG}
vlg rf_in_lg p1 0
cpi rf_in vss {CPIN}
cload rf_out vss {CL}

* 50 ohm source, its resistor held at 290 K
vs src vss dc 0 ac 1
rs src p 50 dtemp={DTEMP}

* ngspice gives the kit resistor's voltage-dependent body no noise, so the run script repeats the
* analysis with a linear R_G. This copy at the bias of vg1, with 10 mV across it, gives its value.
erg rga vss vg1 vss 1
vrg rgb rga dc 10m
xrgcopy rgb rga vss {RGDEVICE}

.control
{XHIGH}
op
let rg_ohm = 0.01 / abs(i(vrg))
set rg_ohm = "$&rg_ohm"
* one point with a summary after it, so that noise1 holds every generator's output density
noise v(rf_out) vs dec 1 {F0} {F0} 1
setplot noise1
set filetype = ascii
write noise.raw
let nf = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
echo BEGIN FIGURES
echo rg_ohm = $rg_ohm
echo nf_db = $&nf
echo END FIGURES
.endc
.end
