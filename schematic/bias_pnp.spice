* bias_pnp schematic, written by lit::netlist from build/size/lna.tcl; do not edit
.subckt bias_pnp ea eb2 vss
XQ1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 vss vss eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss vss eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss vss eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss vss eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss vss eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 vss vss eb2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bias_pnp
