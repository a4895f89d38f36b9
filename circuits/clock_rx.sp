.subckt clock_rx wck_t wck_c out vdd vss
* input pair: the common mode sits only 120 mV under vdd, so wide slvt devices on a resistor tail
N1 stage1b wck_t source1b vss nmos_slvt nfin=32
N2 stage1 wck_c source1 vss nmos_slvt nfin=32
R1 vdd stage1b {900*res_scale}
R2 vdd stage1 {900*res_scale}
R3 source1b vss {900*res_scale}
R10 source1 vss {900*res_scale}
* source capacitor: gain at the clock fundamental over gain at dc about matches the
* channel's loss, so the duty cycle sent by the far driver reappears at the output
C1 source1b source1 {60f*cap_scale}

* second pair, common mode near the threshold of the inverters below
* 40 fins: deep in weak inversion, so the tail voltage and the common mode move little
* when res_scale raises the current
N3 stage2b stage1 tail2 vss nmos_slvt nfin=40
N4 stage2 stage1b tail2 vss nmos_slvt nfin=40
R4 vdd stage2b {1.6k*res_scale}
R5 vdd stage2 {1.6k*res_scale}
R6 tail2 vss {300*res_scale}

* both sides squared, then a cross-coupled pair averages their crossings
* 3 and 3 fins: rail edges balanced at the second pair's common mode
N5 rail stage2b vdd vdd pmos_lvt nfin=3
N6 rail stage2b vss vss nmos_lvt nfin=3
N7 railb stage2 vdd vdd pmos_lvt nfin=3
N8 railb stage2 vss vss nmos_lvt nfin=3
* 1 fin: the latch must flip on the 160 mV swing left at ss with low resistors
N9 rail railb vdd vdd pmos_lvt nfin=1
N10 rail railb vss vss nmos_lvt nfin=1
N11 railb rail vdd vdd pmos_lvt nfin=1
N12 railb rail vss vss nmos_lvt nfin=1

* output buffer, with a matching dummy on the other side
* pmos one fin wider than nmos to balance the rising and falling edges
N13 drive rail vdd vdd pmos_lvt nfin=3
N14 drive rail vss vss nmos_lvt nfin=2
N15 dummy railb vdd vdd pmos_lvt nfin=3
N16 dummy railb vss vss nmos_lvt nfin=2
* 8 and 6 fins: first delay stage, the ph0 buffer and the detector reference buffer
N17 out drive vdd vdd pmos_lvt nfin=8
N18 out drive vss vss nmos_lvt nfin=6

Cstage1 stage1 vss {wire_cap}
Cstage1b stage1b vss {wire_cap}
Csource1 source1 vss {wire_cap}
Csource1b source1b vss {wire_cap}
Cstage2 stage2 vss {wire_cap}
Cstage2b stage2b vss {wire_cap}
Ctail2 tail2 vss {wire_cap}
Crail rail vss {wire_cap}
Crailb railb vss {wire_cap}
Cdrive drive vss {wire_cap}
Cdummy dummy vss {wire_cap}
Cout out vss {wire_cap}
.ends clock_rx
