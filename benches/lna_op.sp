* op bench of lna: supply current of the block with its references over the gain-control span,
* from vctl_min to vdd (the maximum-gain end); filled in by the bench runner
.include {HEADER}
{NETLIST}
.include {FIXTURE}

* the 50 ohm source at rest, which is also rf_in's path to ground through Lg
rs p vss 50

.control
{OPMODE}
{XHIGH}
* one operating point a step: a .dc sweep carries each solution into the next step, and under
* mismatch it once jumped to a false solution of lna_bias's loop (16 mA) without a warning
set figures = ( )
set k = 0
repeat {NSTEP}
  let vc = {VCTLMIN} + $k * {VCTLSTEP}
  alter vctl dc = $&vc
  op
  let vc = {VCTLMIN} + $k * {VCTLSTEP}
  let idd = -i(vdd) * 1e3
  let eb = v(xdut.xbias.eb)
  let vg1 = v(xdut.vg1)
  set figures = ( $figures vctl_v=$&vc idd_step_ma=$&idd bias_eb_v=$&eb bias_vg1_v=$&vg1 )
  let next = $k + 1
  set k = "$&next"
  destroy all
end
echo BEGIN FIGURES
foreach line $figures
  echo $line
end
echo END FIGURES
.endc
.end
