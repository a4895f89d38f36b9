* input as light as a delay stage input
.subckt dll_buffer in out vdd vss
N1 mid in vdd vdd pmos_lvt nfin=2
N2 mid in vss vss nmos_lvt nfin=2
* 6 and 4 fins: about 30 fF of interpolator inputs and routing at 6 GHz
N3 out mid vdd vdd pmos_lvt nfin=6
N4 out mid vss vss nmos_lvt nfin=4
Cmid mid vss {wire_cap}
Cout out vss {wire_cap}
.ends dll_buffer
