* bias bench of lna_bias: operating point of the cell alone at one corner and temperature; filled
* in by the bench runner
.include {HEADER}
{NETLIST}

vdd vdd 0 {VDD}
vss vss 0 0
xdut vg1 vbn vdd vss lna_bias
* the sources on, so that the operating point is not the zero-current state that the start-up
* branch leaves only in a transient
.nodeset v(xdut.pg)=0.5 v(xdut.ea)=0.7 v(xdut.eb)=0.7 v(xdut.eb2)=0.65

.control
op
let i_unit = @m.xdut.xmp1.m{PSOURCE}[id]
let i_m1 = @m.xdut.xmp3.m{PSOURCE}[id]
let i_ref = @m.xdut.xmp4.m{PSOURCE}[id]
let idd = -i(vdd)
* saturation margins: the reference sources, the output source into M1's copy, and the loop's
* output devices toward each rail
let m_p1 = @m.xdut.xmp1.m{PSOURCE}[vds] - abs(@m.xdut.xmp1.m{PSOURCE}[vdsat])
let m_p2 = @m.xdut.xmp2.m{PSOURCE}[vds] - abs(@m.xdut.xmp2.m{PSOURCE}[vdsat])
let m_p3 = @m.xdut.xmp3.m{PSOURCE}[vds] - abs(@m.xdut.xmp3.m{PSOURCE}[vdsat])
let m_hi = @m.xdut.xml2.m{PLOAD}[vds] - abs(@m.xdut.xml2.m{PLOAD}[vdsat])
let m_lo = @m.xdut.xmn2.m{NPAIR}[vds] - @m.xdut.xmn2.m{NPAIR}[vdsat]
let m_tail = @m.xdut.xmn5.m{NTAIL}[vds] - @m.xdut.xmn5.m{NTAIL}[vdsat]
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
