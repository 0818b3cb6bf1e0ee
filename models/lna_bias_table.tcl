# the characterisation of lna_bias, written by flow/bias_table.tcl from build/size/lna.tcl; do not edit
# the output current into the copy of M1 against its value at tt, at every corner of the specification
set spread {tt 1.00000 ss 1.18475 ff 0.79020 sf 1.04337 fs 0.95754 ss_cold 0.58936 ff_hot 1.54180 ss_reslow 1.53417 ff_reshigh 0.57792}
# the cell's own supply current at tt beside that output (A); it follows the same ratio
set core 2.982e-05
