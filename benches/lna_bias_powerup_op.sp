* operating point of lna_bias for the power-up bench: the current into the copy of M1 (MD's
* drain) that each power-up run must settle to; a deck of its own, because ngspice starts a
* transient with uic from the .nodeset values, so the power-up runs must not see this .nodeset;
* filled in by the bench runner
.include {HEADER}
{NETLIST}

vdd vdd 0 dc {VDD}
vss vss 0 0
xdut vg1 vbn vdd vss lna_bias
* the sources on, so that the operating point is not the zero-current state that the start-up
* branch leaves only in a transient (left out when the runner takes the operating point from a
* transient)
{NEWTON}.nodeset v(xdut.pg)=0.5 v(xdut.ea)=0.7 v(xdut.eb)=0.7 v(xdut.eb2)=0.65

.control
{OPMODE}
{XHIGH}
op
let i_op = {P_M1}[id]
let bias_eb = v(xdut.eb)
echo BEGIN FIGURES
echo pu_i_op_a = $&i_op
echo bias_eb_v = $&bias_eb
echo END FIGURES
.endc
.end
