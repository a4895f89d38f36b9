.subckt dll_cp up dn reset_dll vctrl nbias vdd vss
* sink: nbias is a 20 uA per fin diode, so 4 fins give 80 uA
N1 sink nbias vss vss nmos_lvt nfin=4
N2 vctrl dn sink vss nmos_lvt nfin=2

* source: the same 80 uA turned around by a pmos mirror
N3 pbias nbias vss vss nmos_lvt nfin=4
N4 pbias pbias vdd vdd pmos_lvt nfin=4
N5 source pbias vdd vdd pmos_lvt nfin=4
N6 vctrl upb source vdd pmos_lvt nfin=2
N7 upb up vdd vdd pmos_lvt nfin=1
N8 upb up vss vss nmos_lvt nfin=1

* reset: vctrl to vdd, the shortest delay
N9 resetb reset_dll vdd vdd pmos_lvt nfin=1
N10 resetb reset_dll vss vss nmos_lvt nfin=1
N11 vctrl resetb vdd vdd pmos_lvt nfin=4

Csink sink vss {wire_cap}
Cpbias pbias vss {wire_cap}
Csource source vss {wire_cap}
Cupb upb vss {wire_cap}
Cresetb resetb vss {wire_cap}
Cvctrl vctrl vss {wire_cap}
.ends dll_cp
