* noise bench of lna, filled in by the bench runner for one corner. The source resistor's dtemp is
* written as a number for the corner's temperature, because ngspice 45 gives a resistor no noise
* when dtemp is an expression of temper. Four runs: at the band centre with the source at 290 K (the
* .noise NF, the source's own noise temperature and the cold output noise), at the band centre with the
* source at {THOT} K (the hot output noise), over the band at 290 K, and at the band centre with vg1 and
* vbn held by noiseless sources at their operating point in place of lna_bias.
.include {HEADER}
{NETLIST}
.include {FIXTURE}

vs src vss dc 0 ac 1
rs src p 50 dtemp={DTEMP}

* ideal references for the last run, open until then
rfg vg1 vga 1e12
vfg vga vss dc 0
rfb vbn vbna 1e12
vfb vbna vss dc 0

.control
{OPMODE}
{XHIGH}
* lna_bias's state at the operating point, which the runner holds inside the rails
op
let bias_eb = v(xdut.xbias.eb)
set bias_eb_v = "$&bias_eb"
* lna_taps brings the gate-bias line out as the port vg1
let bias_vg1 = v(vg1)
set bias_vg1_v = "$&bias_vg1"
destroy all
* 4 k T0 R of the 50 ohm source at T0 = 290 K
let kt0r4 = 4 * 1.380649e-23 * 290 * 50
op
let vg1_op = v(vg1)
let vbn_op = v(vbn)
set vg1_op = "$&vg1_op"
set vbn_op = "$&vbn_op"
destroy all
let kt0r4 = 4 * 1.380649e-23 * 290 * 50
noise v(rf_out) vs lin 1 {F0} {F0} 1
let n_cold = onoise_spectrum^2
let a2 = (onoise_spectrum / inoise_spectrum)^2
let t_cold = onoise_rs^2 / (a2 * 4 * 1.380649e-23 * 50)
let nf_mid = 10 * log10(inoise_spectrum^2 / kt0r4)
* string variables outlive the switch to the next run's plot
set nf_mid = "$&nf_mid"
set n_cold = "$&n_cold"
set t_cold = "$&t_cold"
alter rs dtemp = {DTEMPHOT}
noise v(rf_out) vs lin 1 {F0} {F0} 1
let n_hot = onoise_spectrum^2
let a2h = (onoise_spectrum / inoise_spectrum)^2
let t_hot = onoise_rs^2 / (a2h * 4 * 1.380649e-23 * 50)
set n_hot = "$&n_hot"
set t_hot = "$&t_hot"
alter rs dtemp = {DTEMP}
noise v(rf_out) vs lin {NNOISE} {FLO} {FHI}
* the two single-point runs made noise1 and noise2; the band run's spectra are noise3 (noise4 holds
* its integrated noise), and the runner checks the count of points
setplot noise3
let nf = 10 * log10(inoise_spectrum^2 / kt0r4)
let f = real(frequency)
let n = length(nf)
alter vfg dc = $vg1_op
alter vfb dc = $vbn_op
alter rfg = 1e-3
alter rfb = 1e-3
noise v(rf_out) vs lin 1 {F0} {F0} 1
let nf_ideal = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
set nf_ideal = "$&nf_ideal"
setplot noise3
echo BEGIN FIGURES
echo bias_eb_v = $bias_eb_v
echo bias_vg1_v = $bias_vg1_v
echo nf_ideal_mid_db = $nf_ideal
echo nf_noise_mid_db = $nf_mid
echo n_cold = $n_cold
echo t_source_k = $t_cold
echo n_hot = $n_hot
echo t_hot_k = $t_hot
let k = 0
while k < n
  let a = f[k]
  let b = nf[k]
  echo noise_f_hz = $&a
  echo nf_db = $&b
  let k = k + 1
end
echo END FIGURES
.endc
.end
