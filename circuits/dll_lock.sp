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

* lock detector: every reference edge tips a small bucket of charge onto the settle node, each
* up/dn mismatch pulse drains it and a resistor bleeds it away, so the flag needs running
* reference edges with the phase error under a few picoseconds for about ten cycles
.subckt dll_lock ref up dn reset_dll locked vdd vss
* mismatch: up xor dn
X1 up upb vdd vss dll_lock_inv
X2 dn dnb vdd vss dll_lock_inv
X3 up dnb early vdd vss dll_lock_nand2
X4 upb dn late vdd vss dll_lock_nand2
X5 early late mismatch vdd vss dll_lock_nand2

* bucket: filled from vdd while ref is low, emptied onto settle while ref is high
X6 ref refb vdd vss dll_lock_inv
X7 refb refd vdd vss dll_lock_inv
N1 bucket refd vdd vdd pmos_lvt nfin=1
N2 settle refb bucket vdd pmos_lvt nfin=1
* 2 fF against 25 fF: about a fourteenth of the gap to vdd per cycle
C1 bucket vss {2f*cap_scale}

* settle node
* 2 fins: one mismatch pulse of about 10 ps takes back what a cycle's bucket gave
N3 settle mismatch vss vss nmos_lvt nfin=2
N4 settle reset_dll vss vss nmos_lvt nfin=2
C2 settle vss {25f*cap_scale}
* 400 kohm: settles near 0.8 vdd with a running clock and drains in about 11 ns without one
R1 settle vss {400k*res_scale}

X8 settle flagb vdd vss dll_lock_inv
X9 flagb locked vdd vss dll_lock_inv

Cupb upb vss {wire_cap}
Cdnb dnb vss {wire_cap}
Cearly early vss {wire_cap}
Clate late vss {wire_cap}
Cmismatch mismatch vss {wire_cap}
Crefb refb vss {wire_cap}
Crefd refd vss {wire_cap}
Cbucket bucket vss {wire_cap}
Csettle settle vss {wire_cap}
Cflagb flagb vss {wire_cap}
Clocked locked vss {wire_cap}
.ends dll_lock
