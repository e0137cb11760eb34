* front, rendered by `make netlists` from templates/front.spice.j2 and design/sizes.json
.subckt front in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss
xamp in vref_csa csa_out ibias vdd vss csa_amp
xfb in csa_out rst vss csa_fb
xsh csa_out out rst trim0 trim1 trim2 vref_sh ibias vdd vss shaper
xref vref_csa ibias vdd vss csa_reference
xshref vref_sh ibias vdd vss shaper_reference
.ends front
