* p1db bench of lna: one tone at the band centre stepped up from {PIN_LOW} dBm in {PIN_COUNT} levels of
* {PIN_STEP} dB, the fundamental at rf_out by a DFT over the last 10 of 18 periods; filled in by the
* bench runner
.include {HEADER}
{NETLIST}
.include {FIXTURE}

vs src vss dc 0 sin(0 0 {F0}) ac 1
rs src p 50

.control
{OPMODE}
{XHIGH}
* lna_bias's state at the operating point, which the runner holds inside the rails
op
let bias_eb = v(xdut.xbias.eb)
set bias_eb_v = "$&bias_eb"
let bias_vg1 = v(xdut.vg1)
set bias_vg1_v = "$&bias_vg1"
destroy all
save rf_out xdut.xbias.eb xdut.vg1

* small-signal gain of the same circuit, as the ac bench defines it
ac lin 1 {F0} {F0}
let ac_gain = db(2 * v(rf_out))
set figures = ( p1_ac_gain_db=$&ac_gain )

* 64 points a period; the tanks settle within the first 8 periods
set level = 0
repeat {PIN_COUNT}
  let pin = {PIN_LOW} + $level * {PIN_STEP}
  let emf = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alter @vs[sin] = [ 0 $&emf {F0} ]
  tran {TSTEP} {TSTOP} 0 {TSTEP}
  * lna_bias's emitter node at the transient's starting point
  let eb0 = v(xdut.xbias.eb)[0]
  set eb0 = "$&eb0"
  let vg10 = v(xdut.vg1)[0]
  set vg10 = "$&vg10"
  linearize rf_out

  let pin = {PIN_LOW} + $level * {PIN_STEP}
  let emf = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  let last = length(time) - 1
  let tw = time[last - 639, last]
  let out = v(rf_out)[last - 639, last]
  let in_phase = mean(out * cos(2 * pi * {F0} * tw))
  let quadrature = mean(out * sin(2 * pi * {F0} * tw))
  let gain = 20 * log10(4 * sqrt(in_phase^2 + quadrature^2) / emf)
  set figures = ( $figures p1_pin_dbm=$&pin p1_gain_db=$&gain p1_eb_v=$eb0 p1_vg1_v=$vg10 )

  let next = $level + 1
  set level = "$&next"
  destroy all
end

echo BEGIN FIGURES
echo bias_eb_v = $bias_eb_v
echo bias_vg1_v = $bias_vg1_v
foreach line $figures
  echo $line
end
echo END FIGURES
.endc
.end
