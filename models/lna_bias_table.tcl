# the characterisation of lna_bias, written by flow/bias_table.tcl from build/size/lna.tcl; do not edit
# the output current into the copy of M1 against its value at tt, at every corner of the specification
set spread {tt 1.00000 ss 1.15629 ff 0.79487 sf 1.04273 fs 0.95546 ss_cold 0.58605 ff_hot 1.50910 ss_reslow 1.45852 ff_reshigh 0.58060}
# the cell's own supply current at tt beside that output (A); it follows the same ratio
set core 3.243e-05
