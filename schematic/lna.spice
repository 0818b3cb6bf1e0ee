* lna schematic: lna_amp, lna_bias and the tank spirals, written by lit::netlist from build/size/lna.tcl; do not edit
.subckt lna rf_in rf_src rf_out vctl vdd vss rt1=10.5786 rdc1=8.15766 rt2=36.0882 rdc2=27.9298
xamp rf_in rf_src rf_out x vg1 vbn vctl vdd vss lna_amp
xbias vg1 vbn vdd vss lna_bias
xl1 x vdd vss inductor w=6 s=1.6 d=172.57 nr_r=5 ind=5.71624e-09 cs=1.51254e-14 cox=3.39699e-13 rsub=1227.39 r={rt1} rdc={rdc1}
xl2 rf_out vss vss inductor w=2.5 s=1.6 d=146.915 nr_r=8.5 ind=1.32408e-08 cs=4.46409e-15 cox=3.65626e-13 rsub=2072.27 r={rt2} rdc={rdc2}
.ends lna
