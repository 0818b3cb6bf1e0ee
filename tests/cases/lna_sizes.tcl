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
    C1   {device cap_mim_m3_1 w 10.13 l 10.13 nx 1 ny 1}
    C2   {device cap_mim_m3_1 w 5.66 l 5.66 nx 1 ny 1}
    Cg2  {device cap_mim_m3_1 w 29.85 l 29.85 nx 1 ny 1}
    RG   {device res_xhigh_po_0p35 w 0.35 l 3.5}
}

set operating {
    i_m1      0.00169984
    i_m2      0.00169984
    i_ref     2.1248e-05
    ref_w     4
    ref_l     0.5
    lg        4.66643e-09
    ls        2.98912e-09
}

# tank spirals from lit::spiral: geometry in um, the winding's L, the underpass capacitance cs,
# the oxide cox, the substrate resistance rsub, and the resistance at f0 and at DC for every corner
set spirals {
    l1 {layers {met4 met5} w 5.5 s 1.6 d 161.52 nr_r 5.5 l 5.96445e-09 cs 1.39805e-14 cox 3.28825e-13 rsub 1335.7 q 5.046
        r {tt 11.5723 ss 15.6239 ff 7.64343 sf 11.5723 fs 11.5723 ss_cold 10.5558 ff_hot 11.3073 ss_reslow 11.3073 ff_reshigh 10.5558}
        rdc {tt 8.92399 ss 12.5413 ff 5.49153 sf 8.92399 fs 8.92399 ss_cold 8.05717 ff_hot 8.65929 ss_reslow 8.65929 ff_reshigh 8.05717}}
    l2 {layers {met4 met5} w 2.0 s 1.6 d 148.895 nr_r 10.0 l 1.82346e-08 cs 3.3612e-15 cox 4.13713e-13 rsub 2185.22 q 3.028
        r {tt 52.9248 ss 71.9168 ff 34.6613 sf 52.9248 fs 52.9248 ss_cold 48.9502 ff_hot 51.2536 ss_reslow 51.2536 ff_reshigh 48.9502}
        rdc {tt 40.8676 ss 57.8822 ff 24.8649 sf 40.8676 fs 40.8676 ss_cold 37.5741 ff_hot 39.1991 ss_reslow 39.1991 ff_reshigh 37.5741}}
}

set passives {
    lg {l 4.66643e-09 r 2.3847}
    ls {l 2.98912e-09 r 2.2913}
}

# model figures for every corner, for comparison with simulation only
set predictions {
    tt {f0 2.444e+09 gain_db 24.7595 s11_max_db -32.3188 s11_lo_db -32.3188 s11_hi_db -32.6795 nf_db 5.03862 nf_max_db 5.18161 idd 0.0039218 i1 0.00169984 i2 0.00169984 gmid1 10.8937 gmid2 5.71293 peak1_ratio 0.429498 peak2_ratio 0.35463}
    ss {f0 2.364e+09 gain_db 22.1915 s11_max_db -19.1723 s11_lo_db -23.462 s11_hi_db -19.1723 nf_db 6.61409 nf_max_db 6.80369 idd 0.00490909 i1 0.00212777 i2 0.00212777 gmid1 8.50948 gmid2 4.7636 peak1_ratio 0.319326 peak2_ratio 0.25553}
    ff {f0 2.516e+09 gain_db 26.9984 s11_max_db -19.7186 s11_lo_db -19.7186 s11_hi_db -25.3603 nf_db 3.61591 nf_max_db 3.70342 idd 0.0029329 i1 0.00127122 i2 0.00127122 gmid1 14.1414 gmid2 7.242 peak1_ratio 0.597361 peak2_ratio 0.507167}
    sf {f0 2.446e+09 gain_db 24.8765 s11_max_db -32.1096 s11_lo_db -32.1096 s11_hi_db -32.9126 nf_db 5.01542 nf_max_db 5.15376 idd 0.0039218 i1 0.00169984 i2 0.00169984 gmid1 10.9245 gmid2 6.1459 peak1_ratio 0.43015 peak2_ratio 0.359442}
    fs {f0 2.442e+09 gain_db 24.5968 s11_max_db -32.3918 s11_lo_db -32.5415 s11_hi_db -32.3918 nf_db 5.07397 nf_max_db 5.22254 idd 0.0039218 i1 0.00169984 i2 0.00169984 gmid1 10.8582 gmid2 5.21511 peak1_ratio 0.428745 peak2_ratio 0.34805}
    ss_cold {f0 2.398e+09 gain_db 23.4131 s11_max_db -15.0107 s11_lo_db -17.0151 s11_hi_db -15.0107 nf_db 5.40149 nf_max_db 5.56248 idd 0.00239964 i1 0.00104009 i2 0.00104009 gmid1 14.5737 gmid2 8.35998 peak1_ratio 0.587907 peak2_ratio 0.479641}
    ff_hot {f0 2.5e+09 gain_db 26.479 s11_max_db -14.4826 s11_lo_db -14.4826 s11_hi_db -16.1174 nf_db 4.40463 nf_max_db 4.51164 idd 0.006 i1 0.00260061 i2 0.00260061 gmid1 8.97816 gmid2 4.27719 peak1_ratio 0.331189 peak2_ratio 0.280276}
    ss_reslow {f0 2.498e+09 gain_db 25.8595 s11_max_db -17.7932 s11_lo_db -17.7932 s11_hi_db -21.1374 nf_db 4.90669 nf_max_db 5.02323 idd 0.006 i1 0.00260061 i2 0.00260061 gmid1 7.69283 gmid2 4.37289 peak1_ratio 0.307353 peak2_ratio 0.260993}
    ff_reshigh {f0 2.398e+09 gain_db 23.4842 s11_max_db -15.6597 s11_lo_db -17.8763 s11_hi_db -15.6597 nf_db 5.10834 nf_max_db 5.26513 idd 0.00239964 i1 0.00104009 i2 0.00104009 gmid1 14.9258 gmid2 7.86489 peak1_ratio 0.598462 peak2_ratio 0.483589}
}

set design {
    gain_i 1.73059 gmid_m1 11 k 10
    vctl_min 0.570 vctl_max 1.2 range_db 12.29
}

# binding rows that the model predicts to miss at a signed-off corner
set misses {{noise.nf_max_db: predicted 6.80 dB at corner ss, past the limit of 4}}
