.subckt dcc_inv in out vdd vss fins=2
Np out in vdd vdd pmos_lvt nfin={fins}
Nn out in vss vss nmos_lvt nfin={fins}
.ends dcc_inv

.subckt dcc_nand2 a b out vdd vss
Npa out a vdd vdd pmos_lvt nfin=2
Npb out b vdd vdd pmos_lvt nfin=2
Nna out a mid vss nmos_lvt nfin=2
Nnb mid b vss vss nmos_lvt nfin=2
Cmid mid vss {wire_cap}
.ends dcc_nand2

* rising-edge detector: a low pulse of five inverter delays
* the pulse must outlast both gate delays of the latch loop, about 25 ps at ss
.subckt dcc_edge in pulse vdd vss
Xd1 in d1 vdd vss dcc_inv fins=1
Xd2 d1 d2 vdd vss dcc_inv fins=1
Xd3 d2 d3 vdd vss dcc_inv fins=1
Xd4 d3 d4 vdd vss dcc_inv fins=1
Xd5 d4 d5 vdd vss dcc_inv fins=1
Xn in d5 pulse vdd vss dcc_nand2
Cd1 d1 vss {wire_cap}
Cd2 d2 vss {wire_cap}
Cd3 d3 vss {wire_cap}
Cd4 d4 vss {wire_cap}
Cd5 d5 vss {wire_cap}
.ends dcc_edge

.subckt dcc in out clk_sense clkb_sense vctrl vdd vss
* input buffer sets the edge rate into the skewed stage
Xin in a vdd vss dcc_inv fins=2

* skewed stage: vctrl sets the pull-down strength alone, so it moves the falling edge
* (clkb) and leaves the rising edge (clk), and with it the interpolator phase, in place
* always-on device gives the pull-up the same stack height as the pull-down
Npt sp vss vdd vdd pmos_lvt nfin=2
Npi s a sp vdd pmos_lvt nfin=2
Nni s a sn vss nmos_lvt nfin=2
* rvt: the loop then settles vctrl near the mirror diode voltage of the transconductor,
* where its systematic offset is smallest
Nns sn vctrl vss vss nmos_rvt nfin=2
* 1 fin floor keeps the falling edge alive with vctrl at ground
Nnf sn vdd vss vss nmos_lvt nfin=1
Cs s vss {2f*cap_scale}

* restore to full edges
Xr1 s r1 vdd vss dcc_inv fins=2
Xr2 r1 out vdd vss dcc_inv fins=4

* detector: set on clk rising, reset on clkb rising; both latch outputs are averaged
* so the one-gate lag between q and qb cancels
Xes clk_sense set_n vdd vss dcc_edge
Xer clkb_sense reset_n vdd vss dcc_edge
Xlq set_n qb q vdd vss dcc_nand2
Xlb reset_n q qb vdd vss dcc_nand2
Xbq q qd vdd vss dcc_inv fins=1
Xbb qb qbd vdd vss dcc_inv fins=1

* two-section filters, lifted to 3/4 vdd for the nmos input pair
Rq1 qd fa1 {100k*res_scale}
Rq2 vdd fa1 {100k*res_scale}
Cq1 fa1 vss {10f*cap_scale}
Rq3 fa1 fa2 {100k*res_scale}
Cq2 fa2 vss {5f*cap_scale}
Rb1 qbd fb1 {100k*res_scale}
Rb2 vdd fb1 {100k*res_scale}
Cb1 fb1 vss {10f*cap_scale}
Rb3 fb1 fb2 {100k*res_scale}
Cb2 fb2 vss {5f*cap_scale}

* preamplifier with resistor loads, gain about 5, keeps the integrator offset small
N1a o1n fa2 t1 vss nmos_lvt nfin=4
N1b o1p fb2 t1 vss nmos_lvt nfin=4
R1a vdd o1n {22k*res_scale}
R1b vdd o1p {22k*res_scale}
R1t t1 vss {10k*res_scale}

* transconductor into the loop capacitor
N2a m2 o1n t2 vss nmos_lvt nfin=4
N2b vctrl o1p t2 vss nmos_lvt nfin=4
N2c m2 m2 vdd vdd pmos_lvt nfin=4
N2d vctrl m2 vdd vdd pmos_lvt nfin=4
R2t t2 vss {10k*res_scale}
* ideal loop capacitor, with a series resistor for a stabilising zero against the filter poles
Rz vctrl lz {6k*res_scale}
Cloop lz vss {150f*cap_scale}

Ca a vss {wire_cap}
Csw s vss {wire_cap}
Cr1 r1 vss {wire_cap}
Cout out vss {wire_cap}
Cset set_n vss {wire_cap}
Creset reset_n vss {wire_cap}
Cq q vss {wire_cap}
Cqb qb vss {wire_cap}
Cqd qd vss {wire_cap}
Cqbd qbd vss {wire_cap}
Csp sp vss {wire_cap}
Csn sn vss {wire_cap}
Cfa1 fa1 vss {wire_cap}
Cfa2 fa2 vss {wire_cap}
Cfb1 fb1 vss {wire_cap}
Cfb2 fb2 vss {wire_cap}
Co1n o1n vss {wire_cap}
Co1p o1p vss {wire_cap}
Ct1 t1 vss {wire_cap}
Ct2 t2 vss {wire_cap}
Cm2 m2 vss {wire_cap}
Cvctrl vctrl vss {wire_cap}
Clz lz vss {wire_cap}
.ends dcc
