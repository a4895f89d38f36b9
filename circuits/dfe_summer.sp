.subckt dfe_summer inp inn tapp tapn outp outn dfe3 dfe2 dfe1 dfe0 cal_en nbias vdd vss

* loads
* 600 ohm: about 135 uA of tap current at code 15 gives 80 mV differential
R1 vdd outp {600*res_scale}
R2 vdd outn {600*res_scale}

* input pair, resistive tail
* slvt at about 8 uA per fin keeps the source near 0.15 V with the input common mode at 0.42 V;
* the tail is a resistor because a mirror has no headroom left there
N1 outn inp src vss nmos_slvt nfin=30
N2 outp inn src vss nmos_slvt nfin=30
R3 src vss {330*res_scale}

* tap gate drive
* cal_en stays in the port list but drives nothing: the tap follows the other slicer in
* calibration as well, and calibration holds it through that slicer's trim code
* 3 fins drive the 16-fin tap gates in about 5 ps at ss
N3 gatep tapn vss vss nmos_lvt nfin=3
N4 gatep tapn vdd vdd pmos_lvt nfin=3
N5 gaten tapp vss vss nmos_lvt nfin=3
N6 gaten tapp vdd vdd pmos_lvt nfin=3

* tap pair
* tapp high steers the tap current out of outp
* 16 slvt fins hold tsrc near 0.3 V at ss, so the dac mirrors stay saturated
N7 outp gatep tsrc vss nmos_slvt nfin=16
N8 outn gaten tsrc vss nmos_slvt nfin=16

* tap current dac, mirrors of nbias at 20 uA per fin
* bit 0 is two stacked fins for about 10 uA, and each switch has twice its mirror's fins
N9 tsrc dfe0 b0 vss nmos_lvt nfin=2
N10 b0 nbias s0 vss nmos_lvt nfin=1
N11 s0 nbias vss vss nmos_lvt nfin=1
N12 tsrc dfe1 b1 vss nmos_lvt nfin=2
N13 b1 nbias vss vss nmos_lvt nfin=1
N14 tsrc dfe2 b2 vss nmos_lvt nfin=4
N15 b2 nbias vss vss nmos_lvt nfin=2
N16 tsrc dfe3 b3 vss nmos_lvt nfin=8
N17 b3 nbias vss vss nmos_lvt nfin=4

Coutp outp vss {wire_cap}
Coutn outn vss {wire_cap}
Csrc src vss {wire_cap}
Cgatep gatep vss {wire_cap}
Cgaten gaten vss {wire_cap}
Ctsrc tsrc vss {wire_cap}
Cb0 b0 vss {wire_cap}
Cs0 s0 vss {wire_cap}
Cb1 b1 vss {wire_cap}
Cb2 b2 vss {wire_cap}
Cb3 b3 vss {wire_cap}
.ends dfe_summer
