.subckt dll_cp up dn reset_dll vctrl nbias vdd vss
* reference
* 2 fins of the 20 uA per fin nbias diode: 40 uA at tt
N1 pbias nbias vss vss nmos_lvt nfin=2

* pmos diode and source
* every mirror is a stack of two equal devices, which halves the current's pull from vctrl,
* and runs near 1.2 uA per fin, so the source stays saturated up to the ss lock point
N2 pbias pbias pdiode vdd pmos_lvt nfin=32
N3 pdiode pbias prail vdd pmos_lvt nfin=32
* always on, a replica of the up switch's drop
N4 prail vss vdd vdd pmos_lvt nfin=8
N5 vctrl pbias upmid vdd pmos_lvt nfin=32
N6 upmid pbias source vdd pmos_lvt nfin=32
* switches at the rails, so the mirror drains never leave vctrl
N7 source upb vdd vdd pmos_lvt nfin=8

* nmos diode and sink, at the same density as the pmos side so the two stacks switch alike
N8 ndiode pbias pcopymid vdd pmos_lvt nfin=32
N9 pcopymid pbias pcopy vdd pmos_lvt nfin=32
N10 pcopy vss vdd vdd pmos_lvt nfin=8
N11 ndiode ndiode ndiodemid vss nmos_lvt nfin=32
N12 ndiodemid ndiode nrail vss nmos_lvt nfin=32
* always on, a replica of the dn switch's drop
N13 nrail vdd vss vss nmos_lvt nfin=8
N14 vctrl ndiode dnmid vss nmos_lvt nfin=32
N15 dnmid ndiode sink vss nmos_lvt nfin=32
N16 sink dn vss vss nmos_lvt nfin=8

* up inverter
* skewed 4 fins to 2 against the detector's short reset pulses: with 2 to 4 the line settled
* 4.8 ps short at tt, and with 1 to 8 9 ps short
N17 upb up vdd vdd pmos_lvt nfin=4
N18 upb up vss vss nmos_lvt nfin=2

* reset: vctrl to vdd, the shortest delay
N19 resetb reset_dll vdd vdd pmos_lvt nfin=1
N20 resetb reset_dll vss vss nmos_lvt nfin=1
N21 vctrl resetb vdd vdd pmos_lvt nfin=4

Cpbias pbias vss {wire_cap}
Cpdiode pdiode vss {wire_cap}
Cprail prail vss {wire_cap}
Cupmid upmid vss {wire_cap}
Csource source vss {wire_cap}
Cndiode ndiode vss {wire_cap}
Cpcopymid pcopymid vss {wire_cap}
Cpcopy pcopy vss {wire_cap}
Cndiodemid ndiodemid vss {wire_cap}
Cnrail nrail vss {wire_cap}
Cdnmid dnmid vss {wire_cap}
Csink sink vss {wire_cap}
Cupb upb vss {wire_cap}
Cresetb resetb vss {wire_cap}
Cvctrl vctrl vss {wire_cap}
.ends dll_cp
