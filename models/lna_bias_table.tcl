# the characterisation of lna_bias, written by flow/bias_table.tcl from build/size/lna.tcl; do not edit
# the output current into the copy of M1 against its value at tt, at every corner of the specification
set spread {tt 1.00000 ss 1.16762 ff 0.79321 sf 1.04106 fs 0.95779 ss_cold 0.58555 ff_hot 1.52395 ss_reslow 1.49010 ff_reshigh 0.57924}
# the cell's own supply current at tt beside that output (A); it follows the same ratio
set core 3.327e-05
