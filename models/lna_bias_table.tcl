# the characterisation of lna_bias, written by flow/bias_table.tcl from build/size/lna.tcl; do not edit
# the output current into the copy of M1 against its value at tt, at every corner of the specification
set spread {tt 1.00000 ss 1.01406 ff 0.92444 sf 1.05184 fs 0.94913 ss_cold 0.69552 ff_hot 1.33919 ss_reslow 1.32238 ff_reshigh 0.68756}
# the cell's own supply current at tt beside that output (A); it follows the same ratio
set core 2.999e-05
