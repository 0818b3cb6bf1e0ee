* power-up bench of lna_bias: vdd ramps from 0 V in 1 ns and in 1 ms with no initial operating
* point, and the current into the copy of M1 (MD's drain) is followed to the end of each run;
* filled in by the bench runner
.include {HEADER}
{NETLIST}

* every node starts at 0 V (uic); the deck holds no .nodeset, because ngspice would start the
* transients from its values, and the operating point comes from lna_bias_powerup_op
vdd vdd 0 dc 0 pwl(0 0 1n {VDD})
vss vss 0 0
xdut vg1 vbn vdd vss lna_bias

.control
{XHIGH}
save {P_M1}[id] vg1
tran 2n 20u 0 20n uic
let i_fast = {P_M1}[id]
let t_fast = time
alter @vdd[pwl] = [ 0 0 1m {VDD} ]
tran 1u 1.05m 0 1u uic
let i_slow = {P_M1}[id]
let t_slow = time
echo BEGIN FIGURES
let k = 0
let n = length(tran1.i_fast)
while k < n
  let a = tran1.t_fast[k]
  let b = tran1.i_fast[k]
  echo pu_fast_t_s = $&a
  echo pu_fast_i_a = $&b
  let k = k + 1
end
let k = 0
let n = length(i_slow)
while k < n
  let a = t_slow[k]
  let b = i_slow[k]
  echo pu_slow_t_s = $&a
  echo pu_slow_i_a = $&b
  let k = k + 1
end
echo END FIGURES
.endc
.end
