* lna_amp one-tone compression at one corner, filled in by lit::op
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
rbf vgd vg1 100k
cbf vg1 vss 100p
ibr vdd vbn {IREF}
xmr vbn vbn vss vss sky130_fd_pr__nfet_01v8 W={REFW} L={REFL} nf=1

xdut rf_in rf_src rf_out x vg1 vbn vctl vdd vss lna_amp

* spirals, package parts with their loss, pads and load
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

* 50 ohm source, its amplitude set by the level loop
vs src vss dc 0 sin(0 0 {F0}) ac 1
rs src p 50

.control
{XHIGH}
save rf_out x

* small-signal gain, same definition as the transient
ac lin 1 {F0} {F0}
let ac_gain = db(2 * v(rf_out))
set figures = ( ac_gain_db=$&ac_gain )

* Every level runs 18 periods on a grid of 64 points per period and takes the last 10. The
* loop keeps its state in variables because vectors are lost with each new plot.
set level = 0
repeat {PIN_COUNT}
  let pin = {PIN_LOW} + $level * {PIN_STEP}
  let emf = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alter @vs[sin] = [ 0 $&emf {F0} ]
  tran {TSTEP} {TSTOP} 0 {TSTEP}
  linearize rf_out x

  let pin = {PIN_LOW} + $level * {PIN_STEP}
  let emf = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  let last = length(time) - 1
  let tw = time[last - 639, last]
  let out = v(rf_out)[last - 639, last]
  let node_x = v(x)[last - 639, last]
  let in_phase = mean(out * cos(2 * pi * {F0} * tw))
  let quadrature = mean(out * sin(2 * pi * {F0} * tw))
  let gain = 20 * log10(4 * sqrt(in_phase^2 + quadrature^2) / emf)
  let out_max = vecmax(out)
  let out_min = vecmin(out)
  let x_min = vecmin(node_x)
  let x_max = vecmax(node_x)
  set figures = ( $figures pin_$level=$&pin gain_$level=$&gain out_max_$level=$&out_max out_min_$level=$&out_min x_min_$level=$&x_min x_max_$level=$&x_max )

  let next = $level + 1
  set level = "$&next"
  destroy all
end

echo BEGIN FIGURES
foreach line $figures
  echo $line
end
echo END FIGURES
.endc
.end
