* lna_amp small-signal response at one corner, filled in by lit::op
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

.control
{XHIGH}
ac lin 401 {SWEEPLO} {SWEEPHI}
let gain = db(2 * v(rf_out))
let s11 = db((v(p) - (v(src) - v(p))) / v(src))
meas ac gain_max max gain
* frequency of the largest gain sample: mask the sweep at its maximum
let gain_top = vecmax(gain)
let peak = gain ge (gain_top - 1e-9)
let f0_hz = mean(real(frequency) * peak) / mean(peak)
meas ac gain_db find gain at={F0}
meas ac s11_lo_db find s11 at={FLO}
meas ac s11_hi_db find s11 at={FHI}
* S11 over the band, at both edges and at every sweep point between them: the worst, where it
* lies and how many points were taken
let inband = (real(frequency) gt ({FLO} + 1)) * (real(frequency) lt ({FHI} - 1))
let s11_band = s11 * inband - 1000 * (1 - inband)
let s11_worst = vecmax(s11_band)
let worst_at = s11_band ge (s11_worst - 1e-9)
let s11_worst_ghz = mean(real(frequency) * worst_at) / mean(worst_at) / 1e9
let s11_points = mean(inband) * length(inband) + 2
if s11_lo_db > s11_worst
  let s11_worst = s11_lo_db
  let s11_worst_ghz = {FLO} / 1e9
end
if s11_hi_db > s11_worst
  let s11_worst = s11_hi_db
  let s11_worst_ghz = {FHI} / 1e9
end
let f0_ghz = f0_hz / 1e9
* keep the AC figures in variables, which outlive the switch to the noise plot
set f0_ghz = "$&f0_ghz"
set gain_db = "$&gain_db"
set s11_lo_db = "$&s11_lo_db"
set s11_hi_db = "$&s11_hi_db"
set s11_band_db = "$&s11_worst"
set s11_band_ghz = "$&s11_worst_ghz"
set s11_band_points = "$&s11_points"
noise v(rf_out) vs lin 3 {FLO} {FHI}
setplot noise1
let nf = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_mid = nf[1]
let nf_max = vecmax(nf)
echo BEGIN FIGURES
echo f0_ghz = $f0_ghz
echo gain_db = $gain_db
echo s11_lo_db = $s11_lo_db
echo s11_hi_db = $s11_hi_db
echo s11_band_db = $s11_band_db
echo s11_band_ghz = $s11_band_ghz
echo s11_band_points = $s11_band_points
echo nf_mid_db = $&nf_mid
echo nf_max_db = $&nf_max
echo END FIGURES
.endc
.end
