# a copy of the sizing that lit::size wrote for the default specification, kept for the unit tests
set sizes {
    M1   {device nfet_01v8 w 4 l 0.15 nf 26}
    M1c  {device nfet_01v8 w 4 l 0.15 nf 26}
    M2   {device pfet_01v8_lvt w 4 l 0.35 nf 60}
    M2r  {device pfet_01v8_lvt w 4 l 0.35 nf 6}
    Mctl {device nfet_01v8 w 4 l 0.15 nf 8}
    Mcap {device nfet_01v8 w 4 l 0.5 nf 8}
    Cb   {device cap_mim_m3_1 w 22.73 l 22.73 nx 1 ny 2}
    Cex  {device cap_mim_m3_1 w 17.45 l 17.45 nx 1 ny 1}
    C1   {device cap_mim_m3_1 w 10.41 l 10.41 nx 1 ny 1}
    C2   {device cap_mim_m3_1 w 7.36 l 7.36 nx 1 ny 1}
    Cg2  {device cap_mim_m3_1 w 29.85 l 29.85 nx 1 ny 1}
    RG   {device res_xhigh_po_0p35 w 0.35 l 3.5}
}

set operating {
    i_m1      0.00169984
    i_m2      0.00169984
    i_ref     2.1248e-05
    ref_w     4
    ref_l     0.5
    l1        5.71878e-09
    q1        8
    l2        1.13143e-08
    q2        8
    lg        4.66643e-09
    ls        2.98912e-09
}

# spirals from the placeholder model (Q = 8, 20 fF per nH)
set passives {
    l1 {l 5.71878e-09 r 10.9593}
    l2 {l 1.13143e-08 r 21.6823}
    lg {l 4.66643e-09 r 2.3847}
    ls {l 2.98912e-09 r 2.2913}
}

# model figures for every corner, for comparison with simulation only
set predictions {
    tt {f0 2.43e+09 gain_db 29.0069 s11_max_db -32.3188 s11_lo_db -32.3188 s11_hi_db -32.6795 nf_db 4.7021 nf_max_db 4.84584 idd 0.0039218 i1 0.00169984 i2 0.00169984 gmid1 10.8937 gmid2 5.71293 peak1_ratio 0.429498 peak2_ratio 0.375207}
    ss {f0 2.378e+09 gain_db 27.5871 s11_max_db -19.1723 s11_lo_db -23.462 s11_hi_db -19.1723 nf_db 6.05246 nf_max_db 6.25255 idd 0.00490909 i1 0.00212777 i2 0.00212777 gmid1 8.50948 gmid2 4.7636 peak1_ratio 0.319326 peak2_ratio 0.279665}
    ff {f0 2.482e+09 gain_db 29.1696 s11_max_db -19.7186 s11_lo_db -19.7186 s11_hi_db -25.3603 nf_db 3.49613 nf_max_db 3.57746 idd 0.0029329 i1 0.00127122 i2 0.00127122 gmid1 14.1414 gmid2 7.242 peak1_ratio 0.597361 peak2_ratio 0.517196}
    sf {f0 2.43e+09 gain_db 29.0982 s11_max_db -32.1096 s11_lo_db -32.1096 s11_hi_db -32.9126 nf_db 4.68499 nf_max_db 4.82311 idd 0.0039218 i1 0.00169984 i2 0.00169984 gmid1 10.9245 gmid2 6.1459 peak1_ratio 0.43015 peak2_ratio 0.379152}
    fs {f0 2.43e+09 gain_db 28.8775 s11_max_db -32.3918 s11_lo_db -32.5415 s11_hi_db -32.3918 nf_db 4.72922 nf_max_db 4.87972 idd 0.0039218 i1 0.00169984 i2 0.00169984 gmid1 10.8582 gmid2 5.21511 peak1_ratio 0.428745 peak2_ratio 0.369685}
    ss_cold {f0 2.38e+09 gain_db 26.5176 s11_max_db -15.0107 s11_lo_db -17.0151 s11_hi_db -15.0107 nf_db 5.10152 nf_max_db 5.26163 idd 0.00239964 i1 0.00104009 i2 0.00104009 gmid1 14.5737 gmid2 8.35998 peak1_ratio 0.587907 peak2_ratio 0.505401}
    ff_hot {f0 2.48e+09 gain_db 30.4857 s11_max_db -14.4826 s11_lo_db -14.4826 s11_hi_db -16.1174 nf_db 4.10137 nf_max_db 4.20723 idd 0.006 i1 0.00260061 i2 0.00260061 gmid1 8.97816 gmid2 4.27719 peak1_ratio 0.331189 peak2_ratio 0.293998}
    ss_reslow {f0 2.48e+09 gain_db 29.8587 s11_max_db -17.7932 s11_lo_db -17.7932 s11_hi_db -21.1374 nf_db 4.59488 nf_max_db 4.71038 idd 0.006 i1 0.00260061 i2 0.00260061 gmid1 7.69283 gmid2 4.37289 peak1_ratio 0.307353 peak2_ratio 0.273545}
    ff_reshigh {f0 2.38e+09 gain_db 26.6074 s11_max_db -15.6597 s11_lo_db -17.8763 s11_hi_db -15.6597 nf_db 4.79419 nf_max_db 4.95053 idd 0.00239964 i1 0.00104009 i2 0.00104009 gmid1 14.9258 gmid2 7.86489 peak1_ratio 0.598462 peak2_ratio 0.510677}
}

set design {
    gain_i 1.73059 gmid_m1 11 k 10
    vctl_min 0.555 vctl_max 1.2 range_db 12.23
}

# binding rows that the model predicts to miss at a signed-off corner
set misses {{noise.nf_max_db: predicted 6.25 dB at corner ss, past the limit of 4}}
