* op bench of lna: supply current of the block with its references over the gain-control span,
* from vctl_min to vdd (the maximum-gain end); filled in by the bench runner
.include {HEADER}
{NETLIST}
.include {FIXTURE}

* the 50 ohm source at rest, which is also rf_in's path to ground through Lg
rs p vss 50

.control
* the stop lies a thousandth of a step past vdd, so that rounding keeps vdd as the last step
dc vctl {VCTLMIN} {VCTLSTOP} {VCTLSTEP}
let idd = -i(vdd) * 1e3
let vc = v(vctl)
let n = length(idd)
echo BEGIN FIGURES
let k = 0
while k < n
  let a = vc[k]
  let b = idd[k]
  echo vctl_v = $&a
  echo idd_step_ma = $&b
  let k = k + 1
end
echo END FIGURES
.endc
.end
