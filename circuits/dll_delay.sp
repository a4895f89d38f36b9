.subckt dll_delay in out vctrl vdd vss
* replica: vctrl sets the pull-down current, the diode copies it to the pull-ups
N1 pbias vctrl vss vss nmos_lvt nfin=2
N2 pbias pbias vdd vdd pmos_lvt nfin=2

* four short inverters starved on both sides rather than two long ones, so every node
* swings fully within a 75 ps high phase and the pulse keeps its width. 4-fin inverters and 6-fin
* starving devices make the devices outweigh the wire loads: with 2 and 4 fins doubled wire loads
* moved the shortest line at ss from 126 to 164 ps
N3 node1 in ptop1 vdd pmos_lvt nfin=4
N4 ptop1 pbias vdd vdd pmos_lvt nfin=6
N5 node1 in nbot1 vss nmos_lvt nfin=4
N6 nbot1 vctrl vss vss nmos_lvt nfin=6
N7 node2 node1 ptop2 vdd pmos_lvt nfin=4
N8 ptop2 pbias vdd vdd pmos_lvt nfin=6
N9 node2 node1 nbot2 vss nmos_lvt nfin=4
N10 nbot2 vctrl vss vss nmos_lvt nfin=6
N11 node3 node2 ptop3 vdd pmos_lvt nfin=4
N12 ptop3 pbias vdd vdd pmos_lvt nfin=6
N13 node3 node2 nbot3 vss nmos_lvt nfin=4
N14 nbot3 vctrl vss vss nmos_lvt nfin=6
N15 out node3 ptop4 vdd pmos_lvt nfin=4
N16 ptop4 pbias vdd vdd pmos_lvt nfin=6
N17 out node3 nbot4 vss nmos_lvt nfin=4
N18 nbot4 vctrl vss vss nmos_lvt nfin=6

Cpbias pbias vss {wire_cap}
Cnode1 node1 vss {wire_cap}
Cnode2 node2 vss {wire_cap}
Cnode3 node3 vss {wire_cap}
Cptop1 ptop1 vss {wire_cap}
Cnbot1 nbot1 vss {wire_cap}
Cptop2 ptop2 vss {wire_cap}
Cnbot2 nbot2 vss {wire_cap}
Cptop3 ptop3 vss {wire_cap}
Cnbot3 nbot3 vss {wire_cap}
Cptop4 ptop4 vss {wire_cap}
Cnbot4 nbot4 vss {wire_cap}
Cout out vss {wire_cap}
.ends dll_delay
