* Stand-in front with its references inside, around the ideal stand-in of the pulse bench renamed standin_front,
* a test input of the pulse bench only (never a cell)
.subckt front in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss
xcore in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss standin_front
xref vref_csa ibias vdd vss csa_reference
xshref vref_sh ibias vdd vss shaper_reference
.ends front
