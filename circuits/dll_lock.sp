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

* lock detector: a resistor charges a capacitor while each cycle's up/dn mismatch
* pulse discharges it, so the flag rises only after the phase error has stayed
* under a few picoseconds for about ten cycles
.subckt dll_lock up dn reset_dll locked vdd vss
X1 up upb vdd vss dll_lock_inv
X2 dn dnb vdd vss dll_lock_inv
X3 up dnb early vdd vss dll_lock_nand2
X4 upb dn late vdd vss dll_lock_nand2
X5 early late mismatch vdd vss dll_lock_nand2
N1 settle mismatch vss vss nmos_lvt nfin=2
N2 settle reset_dll vss vss nmos_lvt nfin=2
R1 vdd settle {100k*res_scale}
C1 settle vss {40f*cap_scale}
X6 settle flagb vdd vss dll_lock_inv
X7 flagb locked vdd vss dll_lock_inv
Cupb upb vss {wire_cap}
Cdnb dnb vss {wire_cap}
Cearly early vss {wire_cap}
Clate late vss {wire_cap}
Cmismatch mismatch vss {wire_cap}
Csettle settle vss {wire_cap}
Cflagb flagb vss {wire_cap}
Clocked locked vss {wire_cap}
.ends dll_lock
