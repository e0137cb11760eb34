* Noise wrappers of the sky130 res_xhigh_po width subcircuits, for noise benches only and never for a cell.
* Read this file before the kit's library, because ngspice keeps the first definition of a subcircuit name.
* ngspice makes the kit's body noiseless, so rnoise (the body's rbody0) adds its thermal noise and the
* noiseless gcancel takes its conductance back out. The kit's mult scales only the mismatch, so rnoise ignores it.
* rnoise is the nominal body, without the kit's mismatch term, so Monte Carlo runs restore the nominal noise.

* W = 0.35, WITH CURRENT CROWDING TERM
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
rnoise r0 r1 {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*(0.69-0.35))}
gcancel r0 r1 r0 r1 {-1/(sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*(0.69-0.35)))}
.ends sky130_fd_pr__res_xhigh_po_0p35

* W = 0.69 AND WIDER
.subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult
rnoise r0 r1 {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(0.69-0.056+2*sw_polycd)}
gcancel r0 r1 r0 r1 {-1/(sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(0.69-0.056+2*sw_polycd))}
.ends sky130_fd_pr__res_xhigh_po_0p69

.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=1.41 mult=mult
rnoise r0 r1 {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(1.41-0.056+2*sw_polycd)}
gcancel r0 r1 r0 r1 {-1/(sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(1.41-0.056+2*sw_polycd))}
.ends sky130_fd_pr__res_xhigh_po_1p41

.subckt sky130_fd_pr__res_xhigh_po_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=2.85 mult=mult
rnoise r0 r1 {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(2.85-0.056+2*sw_polycd)}
gcancel r0 r1 r0 r1 {-1/(sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(2.85-0.056+2*sw_polycd))}
.ends sky130_fd_pr__res_xhigh_po_2p85

.subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=5.73 mult=mult
rnoise r0 r1 {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(5.73-0.056+2*sw_polycd)}
gcancel r0 r1 r0 r1 {-1/(sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(5.73-0.056+2*sw_polycd))}
.ends sky130_fd_pr__res_xhigh_po_5p73
