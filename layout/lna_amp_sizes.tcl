# lna_amp device sizes (um, unless named otherwise); doc/lna_amp.md gives the hand calculation
set sizes {
    M1   {device nfet_01v8     w 4    l 0.15 nf 32}
    M1c  {device nfet_01v8     w 4    l 0.15 nf 32}
    M2   {device pfet_01v8_lvt w 4    l 0.35 nf 40}
    M2r  {device pfet_01v8_lvt w 4    l 0.35 nf 4}
    Mctl {device nfet_01v8     w 4    l 0.15 nf 4}
    Mcap {device nfet_01v8     w 4    l 0.5  nf 4}
    Cb   {device cap_mim_m3_1  w 25   l 25   nx 1 ny 2}
    Cex  {device cap_mim_m3_1  w 20   l 20   nx 1 ny 1}
    C1   {device cap_mim_m3_1  w 22   l 22   nx 1 ny 1}
    C2   {device cap_mim_m3_1  w 11.6 l 11.6 nx 1 ny 1}
    Cg2  {device cap_mim_m3_1  w 30   l 30   nx 1 ny 1}
    RG   {device res_xhigh_po_0p35 w 0.35 l 3.5}
}

# operating point that the sizes were drawn for
set operating {
    i_m1      1.8e-3
    i_m2      1.6e-3
    i_ref     40e-6
    ref_w     4
    ref_l     0.5
    l1        3e-9
    q1        8
    l2        10e-9
    q2        8
    lg        4.4e-9
    ls        2.2e-9
}
