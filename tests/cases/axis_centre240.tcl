# Default specification with the band 2.36 to 2.44 GHz, centred on 2.40 GHz, in place of 2.40 to 2.48 GHz, a point along the accepted axes for the P1dB, span and f0 models (make axes)
kit sky130
topology folded

band 2.36 2.44 GHz
centre 2.40 GHz
supply 1.2 V
current 6 mA
load 150 fF
temperature -40 85 C

# package parts: Lg is a chip inductor at the input, Ls the bond wire to ground
package lg q 30
package ls q 20

# pad metal and ESD capacitance at each bonded pin, and the routing on chip, as worked out in
# the pad note (doc/pads.md): rf_in has ESD diodes to both rails, rf_src is bonded to ground
pad rf_in 120 fF
pad rf_src 40 fF
routing rf_in 40 fF
routing rf_src 40 fF

# the reference current's spread over the corners, from lna_bias's characterisation (make bias-table)
reference table ../../models/lna_bias_table.tcl

# spiral inductors: the largest outer size, the least inner hole as a share of it, and the
# least self-resonance as a multiple of the centre frequency
spiral outer 350 um
spiral hole 0.3
spiral srf 2
# values that the kit's files do not give
spiral substrate 1e-7 S/um2 source {assumed by this project: the order of the substrate conductance per area of published physical spiral models for lightly doped CMOS substrates; the kit gives none, and doc/spirals.md shows Q at half and twice this value}
spiral via_tc 0 source {assumed by this project: neither the kit's LEF nor its models give a temperature coefficient for via3 or via4}

# signed-off corners
corner tt process tt vdd 1.20 temp 27 res typical cap typical role signoff
corner ss process ss vdd 1.14 temp 85 res high cap high role signoff
corner ff process ff vdd 1.26 temp -40 res low cap low role signoff

# characterisation corners
corner sf process sf vdd 1.20 temp 27 res typical cap typical role characterisation
corner fs process fs vdd 1.20 temp 27 res typical cap typical role characterisation

# crossings that the corner ranges allow
corner ss_cold process ss vdd 1.14 temp -40 res high cap high role crossing
corner ff_hot process ff vdd 1.14 temp 85 res low cap low role crossing
corner ss_reslow process ss vdd 1.14 temp 85 res low cap low role crossing
corner ff_reshigh process ff vdd 1.26 temp -40 res high cap high role crossing

# binding rows
limit s11 figure sp.s11_max_db max -10 unit dB cell lna samples 30
limit gain figure ac.gain_db min 15 unit dB cell lna samples 30
limit nf figure noise.nf_max_db max 4 unit dB cell lna
limit nf_methods figure noise.nf_gap_db max 0.05 unit dB cell lna
limit gainctl_range figure gainctl.range_db min 10 unit dB cell lna
limit gainctl_s11 figure gainctl.s11_max_db max -8 unit dB cell lna
limit p1db figure p1db.p1db_dbm min -20 unit dBm cell lna
limit idd figure op.idd_ma max 6 unit mA cell lna samples 30
limit f0_prediction figure ac.f0_err_pct max 5 unit % cell lna

# stretch rows
limit nf_stretch figure noise.nf_max_db max 3 unit dB cell lna stretch 1
limit iip3 figure iip3.iip3_dbm min -10 unit dBm cell lna stretch 1
limit s12 figure sp.s12_max_db max -30 unit dB cell lna stretch 1
limit bias_spread figure bias.ibias_dev_pct max 10 unit % cell lna_bias stretch 1 temps {-40 27 85}
limit bias_noise figure noise.nf_bias_add_db max 0.1 unit dB cell lna stretch 1
