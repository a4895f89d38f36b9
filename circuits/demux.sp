.subckt demux_inv in out vdd vss nf=1
N1 out in vdd vdd pmos_lvt nfin={nf}
N2 out in vss vss nmos_lvt nfin={nf}
.ends demux_inv

* static c2mos latch, transparent while ck is high and ckb low
.subckt demux_latch d q ck ckb vdd vss nf=1
N1 pd d vdd vdd pmos_lvt nfin={nf}
N2 x ckb pd vdd pmos_lvt nfin={nf}
N3 x ck nd vss nmos_lvt nfin={nf}
N4 nd d vss vss nmos_lvt nfin={nf}
N5 q x vdd vdd pmos_lvt nfin={nf}
N6 q x vss vss nmos_lvt nfin={nf}

* keeper, on while holding
* 1 fin: it only restores x against leakage
N7 pk q vdd vdd pmos_lvt nfin=1
N8 x ck pk vdd pmos_lvt nfin=1
N9 x ckb nk vss nmos_lvt nfin=1
N10 nk q vss vss nmos_lvt nfin=1

Cx x vss {wire_cap}
Cpd pd vss {wire_cap}
Cnd nd vss {wire_cap}
Cpk pk vss {wire_cap}
Cnk nk vss {wire_cap}
.ends demux_latch

.subckt demux d_even d_odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_div vdd vss
* slicer clock pins
* 2 fins: keeps the load on the slicer clock small
Xck6 clk ck6n vdd vss demux_inv nf=2
Xck6b clkb ck6bn vdd vss demux_inv nf=2

* divide by 2 to 3 GHz in quadrature
* latch a moves after clk falls, latch b after clk rises, so phase b trails phase a by half a slicer period.
* 2 fins: the loop turns at 6 GHz with margin at ss
Xdiva nb qa ck6n ck6bn vdd vss demux_latch nf=2
Xdivb qa qb ck6bn ck6n vdd vss demux_latch nf=2

* 3 GHz clock buffers
* 2 fins: five latches and a divider latch per phase
Xbufna qa na vdd vss demux_inv nf=2
Xbufpa na pa vdd vss demux_inv nf=2
Xbufnb qb nb vdd vss demux_inv nf=2
Xbufpb nb pb vdd vss demux_inv nf=2

* divide by 2 to 1.5 GHz
* latch d moves after pa falls, which lands in the middle of the first-stage words.
Xdivc ns0 qc pa na vdd vss demux_latch
Xdivd qc qd na pa vdd vss demux_latch

* 1.5 GHz clock buffers
* 2 and 5 fins: twenty latches load ns and ps
Xbufns0 qd ns0 vdd vss demux_inv nf=2
Xbufns ns0 ps0 vdd vss demux_inv nf=2
Xbufps ps0 ns vdd vss demux_inv nf=5
Xbufps1 ns ps vdd vss demux_inv nf=5
Xbufdiv qd clk_div vdd vss demux_inv nf=2

* first stage, even bits on phase a
* 1 fin everywhere below: 3 GHz and 1.5 GHz data into single latch loads
Xea1 d_even ea1 na pa vdd vss demux_latch
Xea2 ea1 even_late pa na vdd vss demux_latch
Xeb1 d_even eb1 pa na vdd vss demux_latch
Xeb2 eb1 eb2 na pa vdd vss demux_latch
Xeb3 eb2 even_early pa na vdd vss demux_latch

* first stage, odd bits on phase b
Xoa1 d_odd oa1 nb pb vdd vss demux_latch
Xoa2 oa1 odd_late pb nb vdd vss demux_latch
Xob1 d_odd ob1 pb nb vdd vss demux_latch
Xob2 ob1 ob2 nb pb vdd vss demux_latch
Xob3 ob2 odd_early pb nb vdd vss demux_latch

* second stage on the 1.5 GHz clock
* the three-latch paths hold the earlier word on data0..data3.
Xw0a even_early w0a ps ns vdd vss demux_latch
Xw0b w0a w0b ns ps vdd vss demux_latch
Xw0c w0b data0 ps ns vdd vss demux_latch
Xw1a odd_early w1a ps ns vdd vss demux_latch
Xw1b w1a w1b ns ps vdd vss demux_latch
Xw1c w1b data1 ps ns vdd vss demux_latch
Xw2a even_late w2a ps ns vdd vss demux_latch
Xw2b w2a w2b ns ps vdd vss demux_latch
Xw2c w2b data2 ps ns vdd vss demux_latch
Xw3a odd_late w3a ps ns vdd vss demux_latch
Xw3b w3a w3b ns ps vdd vss demux_latch
Xw3c w3b data3 ps ns vdd vss demux_latch
Xw4a even_early w4a ns ps vdd vss demux_latch
Xw4b w4a data4 ps ns vdd vss demux_latch
Xw5a odd_early w5a ns ps vdd vss demux_latch
Xw5b w5a data5 ps ns vdd vss demux_latch
Xw6a even_late w6a ns ps vdd vss demux_latch
Xw6b w6a data6 ps ns vdd vss demux_latch
Xw7a odd_late w7a ns ps vdd vss demux_latch
Xw7b w7a data7 ps ns vdd vss demux_latch

Cck6n ck6n vss {wire_cap}
Cck6bn ck6bn vss {wire_cap}
Cqa qa vss {wire_cap}
Cqb qb vss {wire_cap}
Cna na vss {wire_cap}
Cpa pa vss {wire_cap}
Cnb nb vss {wire_cap}
Cpb pb vss {wire_cap}
Cqc qc vss {wire_cap}
Cqd qd vss {wire_cap}
Cns0 ns0 vss {wire_cap}
Cps0 ps0 vss {wire_cap}
Cns ns vss {wire_cap}
Cps ps vss {wire_cap}
Cea1 ea1 vss {wire_cap}
Ceb1 eb1 vss {wire_cap}
Ceb2 eb2 vss {wire_cap}
Coa1 oa1 vss {wire_cap}
Cob1 ob1 vss {wire_cap}
Cob2 ob2 vss {wire_cap}
Ceven_early even_early vss {wire_cap}
Ceven_late even_late vss {wire_cap}
Codd_early odd_early vss {wire_cap}
Codd_late odd_late vss {wire_cap}
Cw0a w0a vss {wire_cap}
Cw0b w0b vss {wire_cap}
Cw1a w1a vss {wire_cap}
Cw1b w1b vss {wire_cap}
Cw2a w2a vss {wire_cap}
Cw2b w2b vss {wire_cap}
Cw3a w3a vss {wire_cap}
Cw3b w3b vss {wire_cap}
Cw4a w4a vss {wire_cap}
Cw5a w5a vss {wire_cap}
Cw6a w6a vss {wire_cap}
Cw7a w7a vss {wire_cap}
Cdata0 data0 vss {wire_cap}
Cdata1 data1 vss {wire_cap}
Cdata2 data2 vss {wire_cap}
Cdata3 data3 vss {wire_cap}
Cdata4 data4 vss {wire_cap}
Cdata5 data5 vss {wire_cap}
Cdata6 data6 vss {wire_cap}
Cdata7 data7 vss {wire_cap}
Cclk_div clk_div vss {wire_cap}
.ends demux
