.subckt ctle pad vref outp outn ctle1 ctle0 cal_en nbias vdd vss
* calibration control
N1 cal_enb cal_en vdd vdd pmos_lvt nfin=1
N2 cal_enb cal_en vss vss nmos_lvt nfin=1

* pad switch and shunt to vref
* pmos on both: the pad and vref sit within 0.28 v of vdd, where an nmos switch is off
* 24 fins: about 750 ohm against the 4 fF input, pole far above 6 ghz
N3 gate cal_en pad vdd pmos_lvt nfin=24
N4 gate cal_enb vref vdd pmos_slvt nfin=4

* input pair
* rvt: the higher threshold drops the sources, so the pad side keeps its drain-source
* voltage up to vref + 140 mV; 80 fins at about 2.5 uA per fin keep gm/id high
N5 outn gate sourcep vss nmos_rvt nfin=80
N6 outp vref sourcen vss nmos_rvt nfin=80
R1 vdd outp {1k*res_scale}
R2 vdd outn {1k*res_scale}

* tails
* own bias at 5 uA per fin, and nbias is left unused: mirrored at 20 uA per fin the
* tails need 0.22 v and leave saturation at ss, here they need 0.13 v
* 38 fins: about 190 uA per side at tt, output common mode 0.50 to 0.53 v
R4 vdd tailbias {8.7k*res_scale}
N11 tailbias tailbias vss vss nmos_lvt nfin=8
N7 sourcep tailbias vss vss nmos_lvt nfin=38
N8 sourcen tailbias vss vss nmos_lvt nfin=38

* degeneration
R3 sourcep sourcen {1.8k*res_scale}

* boost capacitors, binary weighted, in series pairs between the sources
* the switch sits between the pair on nodes held at ground by resistors, so it sees the full
* gate drive, and the capacitors stay floating to keep the common mode off the outputs
C1 sourcep boostp0 {60f*cap_scale}
C2 sourcen boostn0 {60f*cap_scale}
C3 sourcep boostp1 {120f*cap_scale}
C4 sourcen boostn1 {120f*cap_scale}
R5 boostp0 vss {20k*res_scale}
R6 boostn0 vss {20k*res_scale}
R7 boostp1 vss {20k*res_scale}
R8 boostn1 vss {20k*res_scale}
* 48 fins: about 100 ohm in series with the msb pair at tt
N9 boostp0 ctle0 boostn0 vss nmos_slvt nfin=24
N10 boostp1 ctle1 boostn1 vss nmos_slvt nfin=48

Ccal_enb cal_enb vss {wire_cap}
Cgate gate vss {wire_cap}
Ctailbias tailbias vss {wire_cap}
Csourcep sourcep vss {wire_cap}
Csourcen sourcen vss {wire_cap}
Cboostp0 boostp0 vss {wire_cap}
Cboostn0 boostn0 vss {wire_cap}
Cboostp1 boostp1 vss {wire_cap}
Cboostn1 boostn1 vss {wire_cap}
Coutp outp vss {wire_cap}
Coutn outn vss {wire_cap}
.ends ctle
