.subckt clk_buffer_inv in out vdd vss fins=2
Np out in vdd vdd pmos_lvt nfin={fins}
Nn out in vss vss nmos_lvt nfin={fins}
Cout out vss {wire_cap}
.ends clk_buffer_inv

.subckt clk_buffer in clk clkb vdd vss
* shared input stage
Xin in a vdd vss clk_buffer_inv fins=2
Xin2 a b vdd vss clk_buffer_inv fins=4

* true branch: pass gate standing in for an inverter, then two inverters
* 4 fins each side: on-resistance near that of the 4 fin inverter it stands in for
Ntgn b vdd t1 vss nmos_lvt nfin=4
Ntgp b vss t1 vdd pmos_lvt nfin=4
Xt2 t1 t2 vdd vss clk_buffer_inv fins=6
* 16 fins: about 10 ps edges into two slicers, the demux and the detector at ss
Xt3 t2 clk vdd vss clk_buffer_inv fins=16

* complement branch: three inverters
Xc1 b c1 vdd vss clk_buffer_inv fins=4
Xc2 c1 c2 vdd vss clk_buffer_inv fins=6
Xc3 c2 clkb vdd vss clk_buffer_inv fins=16

* 2 fin cross-coupled pairs pull the two branches into line
Xk1 t1 c1 vdd vss clk_buffer_inv fins=2
Xk2 c1 t1 vdd vss clk_buffer_inv fins=2
Xk3 t2 c2 vdd vss clk_buffer_inv fins=2
Xk4 c2 t2 vdd vss clk_buffer_inv fins=2

Ct1 t1 vss {wire_cap}
Cclk clk vss {wire_cap}
Cclkb clkb vss {wire_cap}
.ends clk_buffer
