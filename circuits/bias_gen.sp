.subckt bias_gen nbias vdd vss
* 40 uA at tt, 20 uA per fin
R1 vdd nbias {5k*res_scale}
N1 nbias nbias vss vss nmos_lvt nfin=2
Cnbias nbias vss {wire_cap}
.ends bias_gen
