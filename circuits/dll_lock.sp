.subckt dll_lock_inv in out vdd vss
N1 out in vdd vdd pmos_lvt nfin=2
N2 out in vss vss nmos_lvt nfin=2
Cout out vss {wire_cap}
.ends dll_lock_inv

.subckt dll_lock_nand2 a b y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2
N2 y b vdd vdd pmos_lvt nfin=2
N3 y a mid vss nmos_lvt nfin=2
N4 mid b vss vss nmos_lvt nfin=2
Cmid mid vss {wire_cap}
Cy y vss {wire_cap}
.ends dll_lock_nand2

.subckt dll_lock_nor2 a b y vdd vss
N1 top a vdd vdd pmos_lvt nfin=2
N2 y b top vdd pmos_lvt nfin=2
N3 y a vss vss nmos_lvt nfin=2
N4 y b vss vss nmos_lvt nfin=2
Ctop top vss {wire_cap}
Cy y vss {wire_cap}
.ends dll_lock_nor2

.subckt dll_lock_nand3 a b c y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2
N2 y b vdd vdd pmos_lvt nfin=2
N3 y c vdd vdd pmos_lvt nfin=2
* 3 fins: three-high stack
N4 y a mid1 vss nmos_lvt nfin=3
N5 mid1 b mid2 vss nmos_lvt nfin=3
N6 mid2 c vss vss nmos_lvt nfin=3
Cmid1 mid1 vss {wire_cap}
Cmid2 mid2 vss {wire_cap}
Cy y vss {wire_cap}
.ends dll_lock_nand3

* rising-edge flop with an active-low clear
.subckt dll_lock_flop clk d clrb q qb vdd vss
X1 n4 n2 n1 vdd vss dll_lock_nand2
X2 n1 clrb clk n2 vdd vss dll_lock_nand3
X3 n2 clk n4 n3 vdd vss dll_lock_nand3
X4 n3 clrb d n4 vdd vss dll_lock_nand3
X5 n2 qb q vdd vss dll_lock_nand2
X6 q clrb n3 qb vdd vss dll_lock_nand3
Cn1 n1 vss {wire_cap}
Cn2 n2 vss {wire_cap}
Cn3 n3 vss {wire_cap}
Cn4 n4 vss {wire_cap}
Cq q vss {wire_cap}
Cqb qb vss {wire_cap}
.ends dll_lock_flop

* the same flop without the clear, for the samplers
.subckt dll_lock_sampler clk d q qb vdd vss
X1 n4 n2 n1 vdd vss dll_lock_nand2
X2 n1 clk n2 vdd vss dll_lock_nand2
X3 n2 clk n4 n3 vdd vss dll_lock_nand3
X4 n3 d n4 vdd vss dll_lock_nand2
X5 n2 qb q vdd vss dll_lock_nand2
X6 q n3 qb vdd vss dll_lock_nand2
Cn1 n1 vss {wire_cap}
Cn2 n2 vss {wire_cap}
Cn3 n3 vss {wire_cap}
Cn4 n4 vss {wire_cap}
Cq q vss {wire_cap}
Cqb qb vss {wire_cap}
.ends dll_lock_sampler

* single-phase toggle flop; qb falls and rises on alternate rising clk edges. clear holds y low,
* which holds qb high, and the first rising edge after the clear lowers qb
.subckt dll_lock_toggle clk clear qb vdd vss
N1 a qb vdd vdd pmos_lvt nfin=2
N2 x clk a vdd pmos_lvt nfin=2
N3 x qb vss vss nmos_lvt nfin=2
* clear device at the supply, because below the clock device its stored charge reached y at the
* release of a clear and lifted it by 0.17 V at ss. The precharge device is rvt, so that the
* clear device outleaks it while y floats low
N4 b clear vdd vdd pmos_lvt nfin=2
N5 y clk b vdd pmos_rvt nfin=2
N6 y x c vss nmos_lvt nfin=2
N7 c clk vss vss nmos_lvt nfin=2
N8 y clear vss vss nmos_lvt nfin=2
N9 qb y vdd vdd pmos_lvt nfin=2
* rvt, because qb floats high while clk is low
N10 qb clk d vss nmos_rvt nfin=2
N11 d y vss vss nmos_lvt nfin=2
Ca a vss {wire_cap}
Cx x vss {wire_cap}
Cb b vss {wire_cap}
Cy y vss {wire_cap}
Cc c vss {wire_cap}
Cd d vss {wire_cap}
Cqb qb vss {wire_cap}
.ends dll_lock_toggle

* the toggle flop with its input held high: qb falls at the first rising clk edge after a clear
* and stays low until the next clear
.subckt dll_lock_set clk clear qb vdd vss
N1 b clear vdd vdd pmos_lvt nfin=2
N2 y clk b vdd pmos_rvt nfin=2
N3 y clear vss vss nmos_lvt nfin=2
N4 qb y vdd vdd pmos_lvt nfin=2
N5 qb clk d vss nmos_rvt nfin=2
N6 d y vss vss nmos_lvt nfin=2
Cb b vss {wire_cap}
Cy y vss {wire_cap}
Cd d vss {wire_cap}
Cqb qb vss {wire_cap}
.ends dll_lock_set

.subckt dll_lock_delay in out vdd vss
X1 in mid vdd vss dll_lock_inv
X2 mid out vdd vss dll_lock_inv
Cmid mid vss {wire_cap}
.ends dll_lock_delay

* the same two inverters with a 20-fin inverter as extra load, which adds about 12 ps at ff and
* 18 ps at ss with doubled wire loads. A gate load tracks the corners less than a capacitor:
* 1.6 fF gave 6.3 and 15.3 ps there, too little at ff and too much for the short end at ss
.subckt dll_lock_delay_long in out vdd vss
X1 in mid vdd vss dll_lock_inv
X2 mid out vdd vss dll_lock_inv
N1 load mid vdd vdd pmos_lvt nfin=20
N2 load mid vss vss nmos_lvt nfin=20
Cmid mid vss {wire_cap}
Cload load vss {wire_cap}
.ends dll_lock_delay_long

* window detector: the reference samples the feedback about 12 ps early and late through
* matched delays, and the flag changes state after 32 reference edges in a row that disagree
* with it; reference edges also keep an activity node charged, whose loss clears the flag
.subckt dll_lock ref fb reset_dll locked dll_reset vdd vss
* early and late copies, two inverter loads on each input
Xref_short ref ref_short vdd vss dll_lock_delay
Xref_long ref ref_long vdd vss dll_lock_delay_long
Xfb_short fb fb_short vdd vss dll_lock_delay
Xfb_long fb fb_long vdd vss dll_lock_delay_long

* samplers: early is high when feedback leads by more than the window, late is high while the
* feedback has not risen by the end of the window
Xearly ref_short fb_long early earlyb vdd vss dll_lock_sampler
Xlate ref_long fb_short risen late vdd vss dll_lock_sampler
X1 early late inside vdd vss dll_lock_nor2

* count clock, with the same load on ref_short as on ref_long
X2 ref_long countb vdd vss dll_lock_inv
X3 ref_short dummy vdd vss dll_lock_inv
X4 countb count vdd vss dll_lock_inv

* the counter runs only while the sample disagrees with the flag
X5 inside insideb vdd vss dll_lock_inv
X6 inside flagb differ1 vdd vss dll_lock_nand2
X7 insideb flag differ2 vdd vss dll_lock_nand2
X8 differ1 differ2 differ vdd vss dll_lock_nand2
X9 differ active hold vdd vss dll_lock_nand2

* ripple counter of dynamic toggle flops, each clocked by the rise of the last one's qb; bit 5
* only falls by counting, because a clear only raises it, so a clear never clocks the flag
Xbit0 count hold q0b vdd vss dll_lock_toggle
Xbit1 q0b hold q1b vdd vss dll_lock_toggle
Xbit2 q1b hold q2b vdd vss dll_lock_toggle
Xbit3 q2b hold q3b vdd vss dll_lock_toggle
Xbit4 q3b hold q4b vdd vss dll_lock_toggle
Xbit5 q4b hold q5b vdd vss dll_lock_set
X10 q5b q5 vdd vss dll_lock_inv
Xflag q5 flagb active flag flagb vdd vss dll_lock_flop
X11 flagb locked vdd vss dll_lock_inv

* activity: every count edge tips a 2 fF bucket charged from vdd onto the 25 fF settle node
* and 200 kohm drains it, so it rests near 0.7 vdd with a running clock and falls through the
* inverter threshold about 2 ns after the last edge
N1 bucket count vdd vdd pmos_lvt nfin=1
N2 settle countb bucket vdd pmos_lvt nfin=1
C1 bucket vss {2f*cap_scale}
N3 settle reset_dll vss vss nmos_lvt nfin=2
C2 settle vss {25f*cap_scale}
R1 settle vss {200k*res_scale}
X12 settle idle vdd vss dll_lock_inv
X13 reset_dll idle active vdd vss dll_lock_nor2
* the loop restarts from its shortest delay whenever WCK has stopped, because the last feedback
* edge leaves dn asserted and would otherwise run the control voltage to 0 V
X14 active dll_reset vdd vss dll_lock_inv

Cref_short ref_short vss {wire_cap}
Cref_long ref_long vss {wire_cap}
Cfb_short fb_short vss {wire_cap}
Cfb_long fb_long vss {wire_cap}
Cearly early vss {wire_cap}
Cearlyb earlyb vss {wire_cap}
Crisen risen vss {wire_cap}
Clate late vss {wire_cap}
Cinside inside vss {wire_cap}
Ccountb countb vss {wire_cap}
Cdummy dummy vss {wire_cap}
Ccount count vss {wire_cap}
Cinsideb insideb vss {wire_cap}
Cdiffer1 differ1 vss {wire_cap}
Cdiffer2 differ2 vss {wire_cap}
Cdiffer differ vss {wire_cap}
Chold hold vss {wire_cap}
Cq0b q0b vss {wire_cap}
Cq1b q1b vss {wire_cap}
Cq2b q2b vss {wire_cap}
Cq3b q3b vss {wire_cap}
Cq4b q4b vss {wire_cap}
Cq5 q5 vss {wire_cap}
Cq5b q5b vss {wire_cap}
Cflag flag vss {wire_cap}
Cflagb flagb vss {wire_cap}
Cbucket bucket vss {wire_cap}
Csettle settle vss {wire_cap}
Cidle idle vss {wire_cap}
Cactive active vss {wire_cap}
Clocked locked vss {wire_cap}
Cdll_reset dll_reset vss {wire_cap}
.ends dll_lock
