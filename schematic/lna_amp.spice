* lna_amp schematic, written by lit::netlist from build/size/lna.tcl; do not edit
.subckt lna_amp rf_in rf_src rf_out x vg1 vbn vctl vdd vss
XM1 d1 g1 rf_src vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=16
XM1c x vdd d1 vss sky130_fd_pr__nfet_01v8 W=64 L=0.15 nf=16
XM2 rf_out vg2 x x sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=40
XM2r vg2 vg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4
XMctl vg2 vctl nc vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4
XMcap nc vbn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4
XCb g1 rf_in sky130_fd_pr__cap_mim_m3_1 W=26.85 L=26.85
XCex g1 rf_src sky130_fd_pr__cap_mim_m3_1 W=14.62 L=14.62
XC1 x vdd sky130_fd_pr__cap_mim_m3_1 W=9.78 L=9.78
XC2 rf_out vss sky130_fd_pr__cap_mim_m3_1 W=8.26 L=8.26
XCg2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85
XRG vg1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends lna_amp
