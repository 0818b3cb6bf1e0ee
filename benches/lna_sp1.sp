* sp bench of lna, one-port run: S11 at node p, through Lg with its loss, with only the 150 fF load
* on rf_out. ngspice's sp analysis needs two ports, so port 2 sits on a node that nothing else
* touches and carries no signal. Filled in by the bench runner.
.include {HEADER}
{NETLIST}
.include {FIXTURE}

vp1 p vss dc 0 ac 1 portnum 1 z0 50
vp2 idle vss dc 0 ac 0 portnum 2 z0 50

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
let s11 = db(s_1_1)
let f = real(frequency)
let n = length(s11)
echo BEGIN FIGURES
echo bias_eb_v = $bias_eb_v
echo bias_vg1_v = $bias_vg1_v
let k = 0
while k < n
  let a = f[k]
  let b = s11[k]
  echo sp_f_hz = $&a
  echo s11_db = $&b
  let k = k + 1
end
echo END FIGURES
.endc
.end
