# Runs in which Newton's method once put lna_bias on a false operating point: bench, corner,
# mismatch seed, form, and what it gave. Each must now end on the true operating point.
set false_op_cases {
    {gainctl ff 11 long {a gain-control range of 79.75 dB and S11 of -2.15 dB from a false point inside a step, which the bench did not check then}}
    {op ff 10 long {lna_bias's emitter node at -342.6 V at vctl 0.930 V, refused}}
    {bias ff 12 short {lna_bias alone: its emitter node at -324.3 V and its sources out of saturation, refused}}
    {gainctl sf {} long {a gain-control range of 63.47 dB and S11 of -2.43 dB from steps whose gate-bias line vg1 sat near -343 kV with the emitter node true, which the bench did not check then}}
}
