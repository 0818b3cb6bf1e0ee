# the characterisation of lna_bias, written by flow/bias_table.tcl from build/size/lna.tcl; do not edit
# the output current into the copy of M1 against its value at tt, at every corner of the specification
set spread {tt 1.00000 ss 1.00892 ff 0.92606 sf 1.04285 fs 0.95554 ss_cold 0.68785 ff_hot 1.33972 ss_reslow 1.31229 ff_reshigh 0.68763}
# the cell's own supply current at tt beside that output (A); it follows the same ratio
set core 3.228e-05
