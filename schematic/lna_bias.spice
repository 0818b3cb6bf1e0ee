* lna_bias schematic, written by lit::netlist from build/size/lna.tcl; do not edit
.subckt lna_bias vg1 vbn vdd vss
XMP1 ea pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 eb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 vgd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=84 L=1 nf=21 ad=12.76 as=13.92 pd=94.38 ps=102.96
XMP4 vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=6.96 pd=34.32 ps=51.48
XMP5 nt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6 nt nt vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 cs nt vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 dl eb cs vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN2 pg ea cs vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
XML1 dl dl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 pg dl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS1 st ea vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS2 pg st vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCD vgd vdd dd vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD dd vgd vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNP ea eb2 vss bias_pnp
XR0 eb eb2 vss sky130_fd_pr__res_xhigh_po_0p69 L=7.06
XRF vgd vg1 vss sky130_fd_pr__res_xhigh_po_0p35 L=7
XCC pg vdd sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCF_1 vg1 vss sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
XCF_2 vg1 vss sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
.ends lna_bias
