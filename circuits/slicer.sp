.subckt slicer inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* strongarm latch
* sized for 40 ps clock to q at ss with 1.2 fF on q; slvt inputs keep their overdrive
* with the summer common mode at 0.45 V
N1 tail clk vss vss nmos_lvt nfin=8
N2 dp inp tail vss nmos_slvt nfin=6
N3 dn inn tail vss nmos_slvt nfin=6
N4 xp xn dp vss nmos_lvt nfin=3
N5 xn xp dn vss nmos_lvt nfin=3
N6 xp xn vdd vdd pmos_lvt nfin=2
N7 xn xp vdd vdd pmos_lvt nfin=2

* precharge while clk is low
* dp and dn need 3 fins to reset fully within half a period at ss; with 1 fin the previous
* decision shifted the next threshold by about 4 mV
N8 xp clk vdd vdd pmos_lvt nfin=2
N9 xn clk vdd vdd pmos_lvt nfin=2
N10 dp clk vdd vdd pmos_lvt nfin=3
N11 dn clk vdd vdd pmos_lvt nfin=3

* offset trim pair
* a higher code raises trp over trn and pushes q towards 1
* 2 fins against 6 give about 3.8 mV per code near mid range and +-115 mV at the ends at ss
N12 dp trp tail vss nmos_slvt nfin=2
N13 dn trn tail vss nmos_slvt nfin=2

* buffers
* they keep the latch state off the strongarm nodes, which otherwise showed up as 40 mV of hysteresis
N14 setp xp vdd vdd pmos_lvt nfin=3
N15 setp xp vss vss nmos_lvt nfin=2
N16 setn xn vdd vdd pmos_lvt nfin=3
N17 setn xn vss vss nmos_lvt nfin=2

* nor sr latch, setp high sets q
* 4-fin stacked pmos so q rises about as fast as it falls
N18 q setn vss vss nmos_lvt nfin=2
N19 q qb vss vss nmos_lvt nfin=2
N20 sr1 setn vdd vdd pmos_lvt nfin=4
N21 q qb sr1 vdd pmos_lvt nfin=4
N22 qb setp vss vss nmos_lvt nfin=2
N23 qb q vss vss nmos_lvt nfin=2
N24 sr2 setp vdd vdd pmos_lvt nfin=4
N25 qb q sr2 vdd pmos_lvt nfin=4

* trim code drivers
* both sides of a bit see the same driver; bits 4 and 5 get 4 and 8 fins because 2 fins of
* pmos resistance against the 80 kohm msb resistor made the 31 to 32 step go backwards by 6 mV at ss
N26 tb0 trim0 vss vss nmos_lvt nfin=2
N27 tb0 trim0 vdd vdd pmos_lvt nfin=2
N28 tb1 trim1 vss vss nmos_lvt nfin=2
N29 tb1 trim1 vdd vdd pmos_lvt nfin=2
N30 tb2 trim2 vss vss nmos_lvt nfin=2
N31 tb2 trim2 vdd vdd pmos_lvt nfin=2
N32 tb3 trim3 vss vss nmos_lvt nfin=2
N33 tb3 trim3 vdd vdd pmos_lvt nfin=2
N34 tb4 trim4 vss vss nmos_lvt nfin=4
N35 tb4 trim4 vdd vdd pmos_lvt nfin=4
N36 tb5 trim5 vss vss nmos_lvt nfin=8
N37 tb5 trim5 vdd vdd pmos_lvt nfin=8
N38 ta0 tb0 vss vss nmos_lvt nfin=2
N39 ta0 tb0 vdd vdd pmos_lvt nfin=2
N40 ta1 tb1 vss vss nmos_lvt nfin=2
N41 ta1 tb1 vdd vdd pmos_lvt nfin=2
N42 ta2 tb2 vss vss nmos_lvt nfin=2
N43 ta2 tb2 vdd vdd pmos_lvt nfin=2
N44 ta3 tb3 vss vss nmos_lvt nfin=2
N45 ta3 tb3 vdd vdd pmos_lvt nfin=2
N46 ta4 tb4 vss vss nmos_lvt nfin=4
N47 ta4 tb4 vdd vdd pmos_lvt nfin=4
N48 ta5 tb5 vss vss nmos_lvt nfin=8
N49 ta5 tb5 vdd vdd pmos_lvt nfin=8

* binary weighted resistor dacs, trp = vdd*code/63 and trn = vdd*(63-code)/63
* resistors are large against the drivers so the weights stay binary
R1 ta0 trp {2.56meg*res_scale}
R2 ta1 trp {1.28meg*res_scale}
R3 ta2 trp {640k*res_scale}
R4 ta3 trp {320k*res_scale}
R5 ta4 trp {160k*res_scale}
R6 ta5 trp {80k*res_scale}
R7 tb0 trn {2.56meg*res_scale}
R8 tb1 trn {1.28meg*res_scale}
R9 tb2 trn {640k*res_scale}
R10 tb3 trn {320k*res_scale}
R11 tb4 trn {160k*res_scale}
R12 tb5 trn {80k*res_scale}
* holds the trim gates against kickback
C1 trp vss {4f*cap_scale}
C2 trn vss {4f*cap_scale}

Ctail tail vss {wire_cap}
Cdp dp vss {wire_cap}
Cdn dn vss {wire_cap}
Cxp xp vss {wire_cap}
Cxn xn vss {wire_cap}
Cq q vss {wire_cap}
Cqb qb vss {wire_cap}
Csr1 sr1 vss {wire_cap}
Csetp setp vss {wire_cap}
Csetn setn vss {wire_cap}
Csr2 sr2 vss {wire_cap}
Ctrp trp vss {wire_cap}
Ctrn trn vss {wire_cap}
Cta0 ta0 vss {wire_cap}
Cta1 ta1 vss {wire_cap}
Cta2 ta2 vss {wire_cap}
Cta3 ta3 vss {wire_cap}
Cta4 ta4 vss {wire_cap}
Cta5 ta5 vss {wire_cap}
Ctb0 tb0 vss {wire_cap}
Ctb1 tb1 vss {wire_cap}
Ctb2 tb2 vss {wire_cap}
Ctb3 tb3 vss {wire_cap}
Ctb4 tb4 vss {wire_cap}
Ctb5 tb5 vss {wire_cap}
.ends slicer
