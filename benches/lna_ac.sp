* ac bench of lna: voltage gain from the source's available voltage (half its EMF) into the 150 fF
* load, over a span around the band; filled in by the bench runner
.include {HEADER}
{NETLIST}
.include {FIXTURE}

vs src vss dc 0 ac 1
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
ac lin {NAC} {ACSTART} {ACSTOP}
let gain = db(2 * v(rf_out))
let f = real(frequency)
meas ac gain_mid find gain at={F0}
let n = length(gain)
echo BEGIN FIGURES
echo bias_eb_v = $bias_eb_v
echo bias_vg1_v = $bias_vg1_v
echo gain_db = $&gain_mid
let k = 0
while k < n
  let a = f[k]
  let b = gain[k]
  echo ac_f_hz = $&a
  echo ac_gain_db = $&b
  let k = k + 1
end
echo END FIGURES
.endc
.end
