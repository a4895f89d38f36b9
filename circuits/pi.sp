.subckt pi_inv in out vdd vss
* 2 fins: decode and select levels only
Np out in vdd vdd pmos_lvt nfin=2
Nn out in vss vss nmos_lvt nfin=2
Cout out vss {wire_cap}
.ends pi_inv

.subckt pi_nor2 a b out vdd vss
Npa mid a vdd vdd pmos_lvt nfin=2
Npb out b mid vdd pmos_lvt nfin=2
Nna out a vss vss nmos_lvt nfin=2
Nnb out b vss vss nmos_lvt nfin=2
Cmid mid vss {wire_cap}
Cout out vss {wire_cap}
.ends pi_nor2

* phase select stage: one of four drives each of ma and mb
.subckt pi_sel in out en enb vdd vss
* 3 fins: sharp edge into eight mixing units
Npi top in vdd vdd pmos_lvt nfin=3
Npe out enb top vdd pmos_lvt nfin=3
Nne out en bot vss nmos_lvt nfin=3
Nni bot in vss vss nmos_lvt nfin=3
Ctop top vss {wire_cap}
Cbot bot vss {wire_cap}
.ends pi_sel

* mixing units, each one eighth of the mixer strength
* (ngspice ignores m on a subcircuit instance, so the count is passed down)
.subckt pi_unit in out en enb vdd vss units=1
* 1 fin a unit: slow shared edge at the mixing node
Npi top in vdd vdd pmos_lvt nfin=1 m={units}
Npe out enb top vdd pmos_lvt nfin=1 m={units}
Nne out en bot vss nmos_lvt nfin=1 m={units}
Nni bot in vss vss nmos_lvt nfin=1 m={units}
Ctop top vss {wire_cap}
Cbot bot vss {wire_cap}
.ends pi_unit

.subckt pi ph0 ph90 ph180 ph270 pi4 pi3 pi2 pi1 pi0 out vdd vss
* code complements
Xi4 pi4 pi4b vdd vss pi_inv
Xi3 pi3 pi3b vdd vss pi_inv
Xi2 pi2 pi2b vdd vss pi_inv
Xi1 pi1 pi1b vdd vss pi_inv
Xi0 pi0 pi0b vdd vss pi_inv

* quadrant decode
Xq0 pi4 pi3 q0 vdd vss pi_nor2
Xq1 pi4 pi3b q1 vdd vss pi_nor2
Xq2 pi4b pi3 q2 vdd vss pi_nor2
Xq3 pi4b pi3b q3 vdd vss pi_nor2
Xq0b q0 q0b vdd vss pi_inv
Xq1b q1 q1b vdd vss pi_inv
Xq2b q2 q2b vdd vss pi_inv
Xq3b q3 q3b vdd vss pi_inv

* leading phase a = ph[q]
Xa0 ph0 ma q0 q0b vdd vss pi_sel
Xa1 ph90 ma q1 q1b vdd vss pi_sel
Xa2 ph180 ma q2 q2b vdd vss pi_sel
Xa3 ph270 ma q3 q3b vdd vss pi_sel

* trailing phase b = ph[q+1]
Xb0 ph90 mb q0 q0b vdd vss pi_sel
Xb1 ph180 mb q1 q1b vdd vss pi_sel
Xb2 ph270 mb q2 q2b vdd vss pi_sel
Xb3 ph0 mb q3 q3b vdd vss pi_sel

* mixer: a weighted 8 - w, b weighted w, w = pi2..pi0
* the unit on a is always on; its twin on b is always off and only loads mb like ma
Xua0 ma mix vdd vss vdd vss pi_unit
Xub0 mb mix vss vdd vdd vss pi_unit
Xua2 ma mix pi2b pi2 vdd vss pi_unit units=4
Xub2 mb mix pi2 pi2b vdd vss pi_unit units=4
Xua1 ma mix pi1b pi1 vdd vss pi_unit units=2
Xub1 mb mix pi1 pi1b vdd vss pi_unit units=2
Xua3 ma mix pi0b pi0 vdd vss pi_unit
Xub3 mb mix pi0 pi0b vdd vss pi_unit

* 24 fF: the mixing node ramps for about T/4 before the trip point, so both phases
* overlap there and the node swings as a triangle rather than rail to rail
Cmix mix vss {24f*cap_scale}

* restore, ac coupled and self-biased at its own trip point so the slow edge
* is cut at its centre whatever the pull-up to pull-down ratio
Cc mix rin {20f*cap_scale}
* 10k: a self-bias time constant near one cycle, so the restore recentres within a few cycles
* of a code step
Rc rin r1 {10k*res_scale}
Nr1p r1 rin vdd vdd pmos_lvt nfin=2
Nr1n r1 rin vss vss nmos_lvt nfin=2
Nr2p out r1 vdd vdd pmos_lvt nfin=4
Nr2n out r1 vss vss nmos_lvt nfin=4

Cma ma vss {wire_cap}
Cmb mb vss {wire_cap}
Cmixw mix vss {wire_cap}
Crin rin vss {wire_cap}
Cr1 r1 vss {wire_cap}
Cout out vss {wire_cap}
.ends pi
