* Square spiral inductor of litlna-sizer: the winding, the met3 underpass across it (cs), and at
* each end half of the oxide capacitance to the substrate in series with the substrate resistance.
* w, s, d (outer size) and nr_r (turns) are the drawn geometry in um, and ind the winding's inductance
* in H (not named l, which a netlist reader may take for a length in m). The winding has its DC
* resistance rdc and, above about 100 MHz, its resistance r at f0: the excess r - rdc is shunted
* by 1 uH, which is over 1 kohm from there up and a short at DC.
.subckt inductor p n sub w=1 s=1 d=100 nr_r=1 ind=1n r=1 rdc=1 cs=1f cox=100f rsub=1k
lwind p a {ind}
rwind a b {rdc}
rskin b n {max(r - rdc, 1e-6)}
lskin b n 1u
cunder p n {cs}
coxp p subp {cox/2}
rsubp subp sub {rsub}
coxn n subn {cox/2}
rsubn subn sub {rsub}
.ends inductor
