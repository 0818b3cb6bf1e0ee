* lna_amp schematic, written by lit::netlist from build/size/lna.tcl; do not edit
.subckt lna_amp rf_in rf_src rf_out x vg1 vbn vctl vdd vss
XM1 d1 g1 rf_src vss sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=30
XM1c x vdd d1 vss sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=30
XM2 rf_out vg2 x vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=0.35 nf=60
XM2r vg2 vg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=6
XMctl vg2 vctl nc vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8
XMcap nc vbn vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8
XCb g1 rf_in sky130_fd_pr__cap_mim_m3_1 W=25.24 L=25.24
XCex g1 rf_src sky130_fd_pr__cap_mim_m3_1 W=12.87 L=12.87
XC1 x vdd sky130_fd_pr__cap_mim_m3_1 W=9.69 L=9.69
XC2 rf_out vss sky130_fd_pr__cap_mim_m3_1 W=6.32 L=6.32
XCg2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85
XCd vss vdd sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XRG vg1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends lna_amp
