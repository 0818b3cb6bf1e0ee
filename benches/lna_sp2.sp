* sp bench of lna, two-port run: port 1 at node p through Lg, port 2 of 50 ohm on rf_out beside the
* 150 fF load, for S12 (and S11 under a 50 ohm output, for the bench notes). Filled in by the bench
* runner.
.include {HEADER}
{NETLIST}
.include {FIXTURE}

vp1 p vss dc 0 ac 1 portnum 1 z0 50
vp2 rf_out vss dc 0 ac 0 portnum 2 z0 50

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
sp lin {NSP} {FLO} {FHI}
let s12 = db(s_1_2)
let s11 = db(s_1_1)
let f = real(frequency)
let n = length(s12)
echo BEGIN FIGURES
echo bias_eb_v = $bias_eb_v
echo bias_vg1_v = $bias_vg1_v
let k = 0
while k < n
  let a = f[k]
  let b = s12[k]
  let c = s11[k]
  echo sp2_f_hz = $&a
  echo s12_db = $&b
  echo s11_2port_db = $&c
  let k = k + 1
end
echo END FIGURES
.endc
.end
