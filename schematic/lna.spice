* lna schematic: lna_amp, lna_bias and the tank spirals, written by lit::netlist from build/size/lna.tcl; do not edit
.subckt lna rf_in rf_src rf_out vctl vdd vss rt1=13.2157 rdc1=10.1878 rt2=38.9906 rdc2=30.1571
xamp rf_in rf_src rf_out x vg1 vbn vctl vdd vss lna_amp
xbias vg1 vbn vdd vss lna_bias
xl1 x vdd vss inductor w=5 s=1.6 d=156.315 nr_r=6 ind=6.5751e-09 cs=1.26045e-14 cox=3.29852e-13 rsub=1411.95 r={rt1} rdc={rdc1}
xl2 rf_out vss vss inductor w=2.5 s=1.6 d=151.58 nr_r=9 ind=1.49285e-08 cs=4.72669e-15 cox=3.96039e-13 rsub=1912.97 r={rt2} rdc={rdc2}
.ends lna
