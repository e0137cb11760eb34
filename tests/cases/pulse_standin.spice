* Ideal stand-in for front, a test input of the pulse bench only (never a cell)
.subckt front in csa_out out rst trim0 trim1 trim2 vref_csa vref_sh ibias vdd vss
.model standin_switch sw vt=0.5 vh=0 ron=1 roff=1e13

* CSA
ecsa csa_out vss vref_csa in 1e6
cf in csa_out {standin_cf}
srst in csa_out rst vss standin_switch

* TRIM DECODER
* one select line per code, so that each code scales both shaper capacitors by its own factor
bcode code vss v = floor(v(trim0,vss)/v(vdd,vss) + 2*v(trim1,vss)/v(vdd,vss) + 4*v(trim2,vss)/v(vdd,vss) + 0.5)
bsel0 sel0 vss v = abs(v(code,vss) - 0) < 0.5 ? 1 : 0
bsel1 sel1 vss v = abs(v(code,vss) - 1) < 0.5 ? 1 : 0
bsel2 sel2 vss v = abs(v(code,vss) - 2) < 0.5 ? 1 : 0
bsel3 sel3 vss v = abs(v(code,vss) - 3) < 0.5 ? 1 : 0
bsel4 sel4 vss v = abs(v(code,vss) - 4) < 0.5 ? 1 : 0
bsel5 sel5 vss v = abs(v(code,vss) - 5) < 0.5 ? 1 : 0
bsel6 sel6 vss v = abs(v(code,vss) - 6) < 0.5 ? 1 : 0
bsel7 sel7 vss v = abs(v(code,vss) - 7) < 0.5 ? 1 : 0

* DIFFERENTIATOR
cd_0 csa_out d0 {standin_cd*standin_scale0}
sd0 d0 x sel0 vss standin_switch
cd_1 csa_out d1 {standin_cd*standin_scale1}
sd1 d1 x sel1 vss standin_switch
cd_2 csa_out d2 {standin_cd*standin_scale2}
sd2 d2 x sel2 vss standin_switch
cd_3 csa_out d3 {standin_cd*standin_scale3}
sd3 d3 x sel3 vss standin_switch
cd_4 csa_out d4 {standin_cd*standin_scale4}
sd4 d4 x sel4 vss standin_switch
cd_5 csa_out d5 {standin_cd*standin_scale5}
sd5 d5 x sel5 vss standin_switch
cd_6 csa_out d6 {standin_cd*standin_scale6}
sd6 d6 x sel6 vss standin_switch
cd_7 csa_out d7 {standin_cd*standin_scale7}
sd7 d7 x sel7 vss standin_switch
rs x vm {standin_rs} tc1={standin_tc1}

* INTEGRATOR
esh out vss vref_sh vm 1e6
rf vm out {standin_rf} tc1={standin_tc1}
cd2_0 vm f0 {standin_cd2*standin_scale0}
sf0 f0 out sel0 vss standin_switch
cd2_1 vm f1 {standin_cd2*standin_scale1}
sf1 f1 out sel1 vss standin_switch
cd2_2 vm f2 {standin_cd2*standin_scale2}
sf2 f2 out sel2 vss standin_switch
cd2_3 vm f3 {standin_cd2*standin_scale3}
sf3 f3 out sel3 vss standin_switch
cd2_4 vm f4 {standin_cd2*standin_scale4}
sf4 f4 out sel4 vss standin_switch
cd2_5 vm f5 {standin_cd2*standin_scale5}
sf5 f5 out sel5 vss standin_switch
cd2_6 vm f6 {standin_cd2*standin_scale6}
sf6 f6 out sel6 vss standin_switch
cd2_7 vm f7 {standin_cd2*standin_scale7}
sf7 f7 out sel7 vss standin_switch

* RESET
srf vm out rst vss standin_switch
srx x vm rst vss standin_switch

* BIAS
rbias ibias vss 100k
.ends front
