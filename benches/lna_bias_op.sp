* bias bench of lna_bias: operating point of the cell alone at one corner and temperature; filled
* in by the bench runner
.include {HEADER}
{NETLIST}

vdd vdd 0 {VDD}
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
* each probe is one device of its role; ngspice gives a device with drain and source swapped the
* same [id] but its [vds] as wired, so only vds takes the sign
let i_unit = {P_UNIT}[id]
let i_m1 = {P_M1}[id]
let i_ref = {P_REF}[id]
let idd = -i(vdd)
* saturation margins: the reference sources, the output source into M1's copy, and the loop's
* output devices toward each rail
let m_p1 = {S_UNIT} * {P_UNIT}[vds] - abs({P_UNIT}[vdsat])
let m_p2 = {S_UNIT2} * {P_UNIT2}[vds] - abs({P_UNIT2}[vdsat])
let m_p3 = {S_OUT} * {P_OUT}[vds] - abs({P_OUT}[vdsat])
let m_hi = {S_HIGH} * {P_HIGH}[vds] - abs({P_HIGH}[vdsat])
let m_lo = {S_LOW} * {P_LOW}[vds] - {P_LOW}[vdsat]
let m_tail = {S_TAIL} * {P_TAIL}[vds] - {P_TAIL}[vdsat]
let v_ea = v(xdut.ea)
let v_eb = v(xdut.eb)
let v_pg = v(xdut.pg)
let v_st = v(xdut.st)
let v_g = v(vg1)
let v_n = v(vbn)
echo BEGIN FIGURES
echo i_unit_a = $&i_unit
echo i_m1_a = $&i_m1
echo i_ref_a = $&i_ref
echo idd_a = $&idd
echo margin_p1_v = $&m_p1
echo margin_p2_v = $&m_p2
echo margin_p3_v = $&m_p3
echo margin_high_v = $&m_hi
echo margin_low_v = $&m_lo
echo margin_tail_v = $&m_tail
echo v_ea = $&v_ea
echo v_eb = $&v_eb
echo v_pg = $&v_pg
echo v_start = $&v_st
echo v_vg1 = $&v_g
echo v_vbn = $&v_n
echo END FIGURES
.endc
.end
