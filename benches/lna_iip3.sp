* iip3 bench of lna: two tones of equal available power 10 MHz either side of the band centre, from {IM_LOW} dBm a
* tone in {IM_COUNT} levels of {IM_STEP} dB; the tones and the third-order products 30 MHz either side
* of the centre by a DFT over one whole 100 ns period of the 10 MHz grid that the tones and products lie on, after 5 ns of settling;
* filled in by the bench runner
.include {HEADER}
{NETLIST}
.include {FIXTURE}

vs1 src1 vss dc 0 sin(0 0 {F1})
vs2 src src1 dc 0 sin(0 0 {F2})
rs src p 50

.control
{OPMODE}
{XHIGH}
* tight tolerances: at 1e-5 the products under about -90 dB moved by several dB with the step
option reltol=1e-7 abstol=1e-15 vntol=1e-9
* lna_bias's state at the operating point, which the runner holds inside the rails
op
let bias_eb = v(xdut.xbias.eb)
set bias_eb_v = "$&bias_eb"
let bias_vg1 = v(xdut.vg1)
set bias_vg1_v = "$&bias_vg1"
destroy all
save rf_out xdut.xbias.eb xdut.vg1
set figures = ( )
set level = 0
repeat {IM_COUNT}
  let pin = {IM_LOW} + $level * {IM_STEP}
  let emf = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alter @vs1[sin] = [ 0 $&emf {F1} ]
  alter @vs2[sin] = [ 0 $&emf {F2} ]
  * 16384 points over the 100 ns window
  tran 6.103515625p 105n 5n 6.103515625p
  * lna_bias's emitter node at the first saved point (5 ns), which a false starting point would hold
  let eb0 = v(xdut.xbias.eb)[0]
  set eb0 = "$&eb0"
  let vg10 = v(xdut.vg1)[0]
  set vg10 = "$&vg10"
  linearize rf_out

  let pin = {IM_LOW} + $level * {IM_STEP}
  let last = length(time) - 1
  let tw = time[last - 16383, last]
  let out = v(rf_out)[last - 16383, last]
  let i1 = mean(out * cos(2 * pi * {F1} * tw))
  let q1 = mean(out * sin(2 * pi * {F1} * tw))
  let i2 = mean(out * cos(2 * pi * {F2} * tw))
  let q2 = mean(out * sin(2 * pi * {F2} * tw))
  let il = mean(out * cos(2 * pi * {FIM1} * tw))
  let ql = mean(out * sin(2 * pi * {FIM1} * tw))
  let ih = mean(out * cos(2 * pi * {FIM2} * tw))
  let qh = mean(out * sin(2 * pi * {FIM2} * tw))
  let f1 = 20 * log10(2 * sqrt(i1^2 + q1^2))
  let f2 = 20 * log10(2 * sqrt(i2^2 + q2^2))
  let lo = 20 * log10(2 * sqrt(il^2 + ql^2))
  let hi = 20 * log10(2 * sqrt(ih^2 + qh^2))
  set figures = ( $figures im_pin_dbm=$&pin im_f1_db=$&f1 im_f2_db=$&f2 im_low_db=$&lo im_high_db=$&hi im_eb_v=$eb0 im_vg1_v=$vg10 )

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
