* lna_amp gain-control sweep at one corner, filled in by lit::op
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

vs src vss dc 0 ac 1
rs src p 50

.control
{XHIGH}
* sweep vctl down from the supply
set step = 0
repeat {STEPS}
  let vnow = {VDD} - $step * {VSTEP}
  set vnow = "$&vnow"
  alter vctl dc = $vnow
  op
  let vctl_now = $vnow
  let i2_now = @m.xdut.xm2.m{M2MODEL}[id] * 1000
  let irep_now = @m.xdut.xm2r.m{M2RMODEL}[id] * 1000
  let vnc_now = v(xdut.nc)
  let vg2_now = v(xdut.vg2)
  * five points, so index 2 is the band centre
  ac lin 5 {FLO} {FHI}
  let gain = db(2 * mag(v(rf_out)) / mag(v(src)))
  let s11 = db((2 * v(p) - v(src)) / v(src))
  let zin = 50 * v(p) / (v(src) - v(p))
  let gain_now = gain[2]
  let s11_now = vecmax(s11)
  let rezin_now = vecmin(real(zin))
  let next = $step + 1
  set step = "$&next"
end

* print after the sweep, because op and ac write their own lines into the log; step k left
* its figures in the plots op(k+1) and ac(k+1)
echo BEGIN FIGURES
set step = 0
repeat {STEPS}
  let next = $step + 1
  set plot = "$&next"
  setplot op$plot
  echo vctl_$step = $&vctl_now
  echo i2_$step = $&i2_now
  echo irep_$step = $&irep_now
  echo vnc_$step = $&vnc_now
  echo vg2_$step = $&vg2_now
  setplot ac$plot
  echo gain_$step = $&gain_now
  echo s11_$step = $&s11_now
  echo rezin_$step = $&rezin_now
  set step = "$&next"
end
echo END FIGURES
.endc
.end
