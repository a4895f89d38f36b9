.subckt dll_pfd_nand2 a b y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2
N2 y b vdd vdd pmos_lvt nfin=2
N3 y a mid vss nmos_lvt nfin=2
N4 mid b vss vss nmos_lvt nfin=2
Cmid mid vss {wire_cap}
Cy y vss {wire_cap}
.ends dll_pfd_nand2

.subckt dll_pfd_nand3 a b c y vdd vss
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
.ends dll_pfd_nand3

.subckt dll_pfd_inv a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2
N2 y a vss vss nmos_lvt nfin=2
Cy y vss {wire_cap}
.ends dll_pfd_inv

* rising-edge flop with its data input tied high and an active-low clear
.subckt dll_pfd_flop clk clrb q qb vdd vss
X1 n4 n2 n1 vdd vss dll_pfd_nand2
X2 n1 clrb clk n2 vdd vss dll_pfd_nand3
X3 n2 clk n4 n3 vdd vss dll_pfd_nand3
X4 n3 clrb n4 vdd vss dll_pfd_nand2
X5 n2 qb q vdd vss dll_pfd_nand2
X6 q clrb n3 qb vdd vss dll_pfd_nand3
Cn1 n1 vss {wire_cap}
Cn2 n2 vss {wire_cap}
Cn3 n3 vss {wire_cap}
Cn4 n4 vss {wire_cap}
Cq q vss {wire_cap}
Cqb qb vss {wire_cap}
.ends dll_pfd_flop

* single-phase half of the detector: x is precharged while clk, rst and masked are low, setb
* falls at a rising clk edge that finds x high, and rst discharges x, so setb rises again and
* stays high until the next rising edge
.subckt dll_pfd_half clk rst masked setb vdd vss
N1 xmask masked vdd vdd pmos_lvt nfin=2
N2 xtop rst xmask vdd pmos_lvt nfin=2
N3 x clk xtop vdd pmos_lvt nfin=2
* 4 fins on the reset path (3 to discharge x), which cut the blind window at ss with doubled
* wire loads from 49 to 43 ps
N4 x rst vss vss nmos_lvt nfin=3
N5 x masked vss vss nmos_lvt nfin=1
N6 setb x vdd vdd pmos_lvt nfin=4
N7 setb clk mid vss nmos_lvt nfin=4
N8 mid x vss vss nmos_lvt nfin=4
Cxmask xmask vss {wire_cap}
Cxtop xtop vss {wire_cap}
Cx x vss {wire_cap}
Cmid mid vss {wire_cap}
Csetb setb vss {wire_cap}
.ends dll_pfd_half

* reset when both halves are set; its parallel pull-down ends the reset one gate after the first
* setb rises
.subckt dll_pfd_nor2 a b y vdd vss
N1 top a vdd vdd pmos_lvt nfin=6
N2 y b top vdd pmos_lvt nfin=6
N3 y a vss vss nmos_lvt nfin=3
N4 y b vss vss nmos_lvt nfin=3
Ctop top vss {wire_cap}
Cy y vss {wire_cap}
.ends dll_pfd_nor2

.subckt dll_pfd ref fb reset_dll up dn vdd vss
* mask: the detector stays cleared until the first reference edge after reset has passed,
* so the first delayed edge is paired with the next reference edge
X1 reset_dll resetb vdd vss dll_pfd_inv
X2 refb refmask vdd vss dll_pfd_inv
X3 refmask resetb enable masked vdd vss dll_pfd_flop

* equal input buffers, so ref and fb see the same delay to their flops
X4 ref refb vdd vss dll_pfd_inv
X5 refb refin vdd vss dll_pfd_inv
X6 fb fbb vdd vss dll_pfd_inv
X7 fbb fbin vdd vss dll_pfd_inv
X8 fbb fbdummy vdd vss dll_pfd_inv

* detector
* the reset path is three gates long (setb, rst, x), which keeps the blind window short
X9 refin rst masked upb vdd vss dll_pfd_half
X10 fbin rst masked dnb vdd vss dll_pfd_half
X11 upb dnb rst vdd vss dll_pfd_nor2

* outputs
X12 upb up vdd vss dll_pfd_inv
X13 dnb dn vdd vss dll_pfd_inv

Cresetb resetb vss {wire_cap}
Crefb refb vss {wire_cap}
Crefmask refmask vss {wire_cap}
Crefin refin vss {wire_cap}
Cfbb fbb vss {wire_cap}
Cfbin fbin vss {wire_cap}
Cfbdummy fbdummy vss {wire_cap}
Cenable enable vss {wire_cap}
Cmasked masked vss {wire_cap}
Cupb upb vss {wire_cap}
Cdnb dnb vss {wire_cap}
Crst rst vss {wire_cap}
Cup up vss {wire_cap}
Cdn dn vss {wire_cap}
.ends dll_pfd
