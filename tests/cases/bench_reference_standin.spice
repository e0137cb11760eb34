* Ideal stand-ins for csa_reference and shaper_reference, a test input of the bench tests only (never a cell)
.subckt csa_reference vref_csa nbias vdd vss
vlevel vref_csa vss {standin_vref_csa}
.ends csa_reference

.subckt shaper_reference vref_sh nbias vdd vss
vlevel vref_sh vss {standin_vref_sh}
.ends shaper_reference
