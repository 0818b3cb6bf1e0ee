# Source and drain stripe widths (um) of the kit's MOSFET generator: the two end stripes and
# the inner ones of a device of two fingers or more, and the two stripes of a one-finger device,
# as Magic extracts a device of each kind, device and length (the same at finger widths of
# 0.42 and 4 um). Written by flow/diffusion.tcl (make diffusion); do not edit.
set pdk sky130A
set stripes {
    nfet_01v8 {
        0.15 {end 0.31 inner 0.33 single 0.29}
        0.18 {end 0.295 inner 0.3 single 0.29}
        0.25 {end 0.29 inner 0.29 single 0.29}
        0.35 {end 0.29 inner 0.29 single 0.29}
        0.5 {end 0.29 inner 0.29 single 0.29}
        1 {end 0.29 inner 0.29 single 0.29}
        2 {end 0.29 inner 0.29 single 0.29}
        8 {end 0.29 inner 0.29 single 0.29}
    }
    pfet_01v8 {
        0.15 {end 0.31 inner 0.33 single 0.29}
        0.18 {end 0.295 inner 0.3 single 0.29}
        0.25 {end 0.29 inner 0.29 single 0.29}
        0.35 {end 0.29 inner 0.29 single 0.29}
        0.5 {end 0.29 inner 0.29 single 0.29}
        1 {end 0.29 inner 0.29 single 0.29}
        2 {end 0.29 inner 0.29 single 0.29}
        8 {end 0.29 inner 0.29 single 0.29}
    }
    nfet_01v8_lvt {
        0.15 {end 0.31 inner 0.33 single 0.29}
        0.18 {end 0.295 inner 0.3 single 0.29}
        0.25 {end 0.29 inner 0.29 single 0.29}
        0.35 {end 0.29 inner 0.29 single 0.29}
        0.5 {end 0.29 inner 0.29 single 0.29}
        1 {end 0.29 inner 0.29 single 0.29}
        2 {end 0.29 inner 0.29 single 0.29}
        8 {end 0.29 inner 0.29 single 0.29}
    }
    pfet_01v8_lvt {
        0.35 {end 0.29 inner 0.29 single 0.29}
        0.5 {end 0.29 inner 0.29 single 0.29}
        1 {end 0.29 inner 0.29 single 0.29}
        2 {end 0.29 inner 0.29 single 0.29}
        8 {end 0.29 inner 0.29 single 0.29}
    }
}
