Resistance of one res_xhigh_po_0p35 segment against its length, tt, 27 C, at 0.9 V with 10 mV across

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* DEVICE UNDER TEST
* the shaper's chains sit near vref_sh, with the substrate at 0 V; 0.6 um is the shortest that Magic draws clean (its 0.5 um segment fails rule P+poly.1a)
xr0p6 a0p6 mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=0.6
xr1  a1  mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=1
xr2  a2  mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=2
xr5  a5  mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=5
xr10 a10 mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
xr20 a20 mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
xr40 a40 mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=40
xr80 a80 mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=80
xr160 a160 mid 0 sky130_fd_pr__res_xhigh_po_0p35 l=160

* SOURCES
vmid mid 0 0.9
va0p6 a0p6 mid 10m
va1  a1  mid 10m
va2  a2  mid 10m
va5  a5  mid 10m
va10 a10 mid 10m
va20 a20 mid 10m
va40 a40 mid 10m
va80 a80 mid 10m
va160 a160 mid 10m

* ANALYSIS
.control
op
foreach length 0p6 1 2 5 10 20 40 80 160
  let r = 0.01/abs(i(va{$length}))
  echo "segment_l{$length}um_ohm = $&r"
end
.endc
.end
