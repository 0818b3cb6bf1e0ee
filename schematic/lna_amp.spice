* lna_amp schematic, written by lit::netlist from build/size/lna.tcl; do not edit
.subckt lna_amp rf_in rf_src rf_out x vg1 vbn vctl vdd vss
XM1 d1 g1 rf_src vss sky130_fd_pr__nfet_01v8 W=152 L=0.15 nf=38 ad=25.08 as=26.24 pd=164.54 ps=173.12
XM1c x vdd d1 vss sky130_fd_pr__nfet_01v8 W=152 L=0.15 nf=38 ad=26.24 as=25.08 pd=173.12 ps=164.54
XM2 rf_out vg2 x vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=0.35 nf=60 ad=34.8 as=37.12 pd=257.4 ps=274.56
XM2r vg2 vg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMctl vg2 vctl nc vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=5.28 as=6.44 pd=34.64 ps=43.22
XMcap nc vbn vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XCb g1 rf_in sky130_fd_pr__cap_mim_m3_1 W=23.17 L=23.17
XCex g1 rf_src sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2
XC1 x vdd sky130_fd_pr__cap_mim_m3_1 W=10.36 L=10.36
XC2 rf_out vss sky130_fd_pr__cap_mim_m3_1 W=6.7 L=6.7
XCg2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85
XCd vss vdd sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XRG vg1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends lna_amp
