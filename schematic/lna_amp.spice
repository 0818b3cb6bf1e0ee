* lna_amp schematic, written by schematic/write_lna_amp.tcl from layout/lna_amp_sizes.tcl; do not edit
.subckt lna_amp rf_in rf_src rf_out x vg1 vbn vctl vdd vss
XM1 d1 g1 rf_src vss sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=32
XM1c x vdd d1 vss sky130_fd_pr__nfet_01v8 W=128 L=0.15 nf=32
XM2 rf_out vg2 x x sky130_fd_pr__pfet_01v8_lvt W=160 L=0.35 nf=40
XM2r vg2 vg2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4
XMctl vg2 vctl nc vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4
XMcap nc vbn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4
XCb_1 g1 rf_in sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCb_2 g1 rf_in sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCex g1 rf_src sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XC1 x vdd sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC2 rf_out vss sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6
XCg2 vg2 vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRG vg1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 L=3.5
.ends lna_amp
