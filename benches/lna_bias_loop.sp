* loop bench of lna_bias: the loop gain at the loop amplifier's output by Middlebrook's voltage and
* current injection, with the loop opened there in a copy of the cell that the bench is given;
* filled in by the bench runner
.include {HEADER}
{NETLIST}
.include {PROBED}

vdd vdd 0 {VDD}
vss vss 0 0
xdut vg1 vbn vdd vss pgo pg lna_bias_probe
vz pg pgo dc 0 ac 1
iz vss pg dc 0 ac 0
* the sources on, so that the operating point is not the zero-current state that the start-up
* branch leaves only in a transient (left out when the runner takes the operating point from a
* transient)
{NEWTON}.nodeset v(pg)=0.5 v(xdut.ea)=0.7 v(xdut.eb)=0.7 v(xdut.eb2)=0.65

.control
{OPMODE}
{XHIGH}
* the operating point of the ac runs, with lna_bias's emitter node for the runner
op
let bias_eb = v(xdut.eb)
set bias_eb_v = "$&bias_eb"
destroy all
ac dec 10 1 1g
let tv = -v(pgo) / v(pg)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 10 1 1g
* the driver's current into pg flows through vz from pgo, against its sign; the load takes it and iz
let ia = -i(vz)
let ti = -ia / (ia + 1)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = cph(t) * 180 / pi
let f = real(frequency)
let n = length(t)
echo BEGIN FIGURES
echo bias_eb_v = $bias_eb_v
let k = 0
while k < n
  let a = f[k]
  let b = t_db[k]
  let c = t_deg[k]
  echo loop_f_hz = $&a
  echo loop_db = $&b
  echo loop_deg = $&c
  let k = k + 1
end
echo END FIGURES
.endc
.end
