* gainctl bench of lna: at each step of the control span, from vdd down to vctl_min, the gain at
* the band centre, the one-port S11 over the band and the input impedance at rf_in; filled in by the
* bench runner. The port source acts as a 50 ohm source of 1 V EMF in the ac runs.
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
* the figures are kept in a string list, because every plot is destroyed after its step. A step
* gives only its worst over the band: a list of every point (some 2900 words in the long form)
* came back cut short.
set figures = ( )
set k = 0
repeat {NSPAN}
  let vc = {VDD} - $k * ({VDD} - {VCTLMIN}) / ({NSPAN} - 1)
  alter vctl dc = $&vc
  * the step's operating point, which the ac and sp runs of the step find again (the same circuit
  * from the same start), with lna_bias's emitter node for the runner
  op
  let eb = v(xdut.xbias.eb)
  let vg1 = v(xdut.vg1)
  set figures = ( $figures gc_eb_v=$&eb gc_vg1_v=$&vg1 )
  destroy all
  ac lin 1 {F0} {F0}
  let gain = db(2 * v(rf_out))
  let vc = {VDD} - $k * ({VDD} - {VCTLMIN}) / ({NSPAN} - 1)
  set figures = ( $figures gc_vctl_v=$&vc gc_gain_db=$&gain )
  ac lin {NSP} {FLO} {FHI}
  let rezin = real(v(rf_in) / i(vlg))
  let rezin_min = vecmin(rezin)
  let points = length(rezin)
  let fa = real(frequency)
  let f_first = fa[0]
  let f_last = fa[length(fa) - 1]
  set figures = ( $figures gc_points=$&points gc_f_first_hz=$&f_first gc_f_last_hz=$&f_last gc_rezin_min_ohm=$&rezin_min )
  sp lin {NSP} {FLO} {FHI}
  let s11 = db(s_1_1)
  let s11_max = vecmax(s11)
  let sp_points = length(s11)
  set figures = ( $figures gc_sp_points=$&sp_points gc_s11_max_db=$&s11_max )
  let next = $k + 1
  set k = "$&next"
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
