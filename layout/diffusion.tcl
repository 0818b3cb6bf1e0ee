# One- and two-finger devices of the kit's generator, each extracted, for the stripe widths of
# models/diffusion.tcl; sourced by layout/run.tcl with CELL=diffusion from flow/diffusion.tcl.
# DIFFUSION_DIR names the folder to work in and DIFFUSION_LIST the devices as device, length and
# finger width triples. The generator options are those of lay::mos (layout/lib.tcl). Each device
# goes to CELL.spice, CELL being d_K_NF for the K-th triple and NF fingers, through Magic's ext2spice.
set dir $env(DIFFUSION_DIR)
set list $env(DIFFUSION_LIST)
if {[llength $list] % 3 || [llength $list] == 0} { error "DIFFUSION_LIST is not device, length and width triples" }
cd $dir
drc off
set k 0
foreach {device l w} $list {
    foreach nf {1 2} {
        set cell d_${k}_$nf
        load $cell -force
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device g1 w $w l $l nf $nf guard 1 viagb 100 viagt 100 viagl 0 viagr 0 viasrc 100 viadrn 100
        save $cell
        extract do local
        extract all
        ext2spice lvs
        ext2spice
        if {![file exists $cell.spice]} { error "Magic wrote no $cell.spice for $device at L = $l, W = $w, nf = $nf" }
    }
    incr k
}
