.subckt ctle pad vref outp outn ctle1 ctle0 off5 off4 off3 off2 off1 off0 cal_en nbias vdd vss
* calibration control
N1 cal_enb cal_en vdd vdd pmos_lvt nfin=1
N2 cal_enb cal_en vss vss nmos_lvt nfin=1

* pad switch and shunt to vref
* pmos on both: the pad and vref sit within 0.28 v of vdd, where an nmos switch is off
* 24 fins: about 750 ohm against the 4 fF input, pole far above 6 ghz
N3 gate cal_en pad vdd pmos_lvt nfin=24
N4 gate cal_enb vref vdd pmos_slvt nfin=4

* input pair
* lvt: the lower threshold lifts the sources, so the tails stay saturated with the pad at
* vref - 180 mV at ss; above about vref + 60 mV the pad side enters triode and the gain
* compresses, but the boost holds
* 80 fins at about 2.5 uA per fin keep gm/id high
N5 outn gate sourcep vss nmos_lvt nfin=80
N6 outp vref sourcen vss nmos_lvt nfin=80
R1 vdd outp {1k*res_scale}
R2 vdd outn {1k*res_scale}

* tails
* own bias rather than nbias: it tracks the corners less, which keeps the output common
* mode higher at ff, where the pad side is deepest in triode at the high level
* 2.5 uA per fin, near weak inversion, for a saturation voltage of 0.11 v at ss
* 76 fins: about 190 uA per side at tt, output common mode 0.49 to 0.53 v
R4 vdd tailbias {10k*res_scale}
N11 tailbias tailbias vss vss nmos_lvt nfin=16
N7 sourcep tailbias vss vss nmos_lvt nfin=76
N8 sourcen tailbias vss vss nmos_lvt nfin=76

* degeneration
R3 sourcep sourcen {1.8k*res_scale}

* boost capacitors, binary weighted, in series pairs between the sources
* the switch sits between the pair on nodes held at ground by resistors, so it sees the full
* gate drive, and the capacitors stay floating to keep the common mode off the outputs
C1 sourcep boostp0 {60f*cap_scale}
C2 sourcen boostn0 {60f*cap_scale}
C3 sourcep boostp1 {120f*cap_scale}
C4 sourcen boostn1 {120f*cap_scale}
R5 boostp0 vss {20k*res_scale}
R6 boostn0 vss {20k*res_scale}
R7 boostp1 vss {20k*res_scale}
R8 boostn1 vss {20k*res_scale}
* 48 fins: about 100 ohm in series with the msb pair at tt
N9 boostp0 ctle0 boostn0 vss nmos_slvt nfin=24
N10 boostp1 ctle1 boostn1 vss nmos_slvt nfin=48

* offset dac
* each set bit sources a current into one source node and sinks an equal one from the
* other, so one input device gains what the other loses and the load current, and with it
* the output common mode, stays put; a positive value feeds sourcen and drains sourcep
* the sources sit about 0.3 v above ground, which leaves the pmos cells the headroom that
* they would lack at the outputs

* dac bias from nbias
* 2 fins at 20 uA per fin give 40 uA at tt
* 60 pmos fins: 0.67 uA per fin, for about 10 mV a step at the slicer input at ss (300 mV
* over 31 steps) with the summers near balance; a stronger dac drives the vref-side device
* towards cut-off at its ends and makes a step near value 0 two to four times too coarse
* 33 pmos fins copy 22 uA into the sinks
* 7 nmos fins: 3.1 uA per fin for the sinks
N12 pbias nbias vss vss nmos_lvt nfin=2
N13 pbias pbias vdd vdd pmos_lvt nfin=60
N14 sinkbias pbias vdd vdd pmos_lvt nfin=33
N15 sinkbias sinkbias vss vss nmos_lvt nfin=7

* sign, logic at one fin
N16 sign_b off5 vss vss nmos_lvt nfin=1
N17 sign_b off5 vdd vdd pmos_lvt nfin=1

* bit 0, 1 unit of about 6.6 uA at tt
* pos is the bit with a positive sign, neg the bit with a negative one
N100 nandpos0 off0 vss vss nmos_lvt nfin=1
N101 posb0 sign_b nandpos0 vss nmos_lvt nfin=1
N102 posb0 off0 vdd vdd pmos_lvt nfin=1
N103 posb0 sign_b vdd vdd pmos_lvt nfin=1
N104 pos0 posb0 vss vss nmos_lvt nfin=1
N105 pos0 posb0 vdd vdd pmos_lvt nfin=1
N106 nandneg0 off0 vss vss nmos_lvt nfin=1
N107 negb0 off5 nandneg0 vss nmos_lvt nfin=1
N108 negb0 off0 vdd vdd pmos_lvt nfin=1
N109 negb0 off5 vdd vdd pmos_lvt nfin=1
N110 neg0 negb0 vss vss nmos_lvt nfin=1
N111 neg0 negb0 vdd vdd pmos_lvt nfin=1
* pmos cell at 5 fins a unit, steered by slvt switches of twice its fins, which drop
* under 10 mV; with neither switch on the cell drain rises to vdd and it carries nothing
N112 cell0 pbias vdd vdd pmos_lvt nfin=10
N113 sourcen posb0 cell0 vdd pmos_slvt nfin=20
N114 sourcep negb0 cell0 vdd pmos_slvt nfin=20
* sinks at 2 fins a unit, switched at the gate so that no switch eats the headroom
* of a source node that the tails share
N115 sinkgatep0 pos0 sinkbias vss nmos_lvt nfin=1
N116 sinkgatep0 posb0 vss vss nmos_lvt nfin=1
N117 sourcep sinkgatep0 vss vss nmos_lvt nfin=2
N118 sinkgaten0 neg0 sinkbias vss nmos_lvt nfin=1
N119 sinkgaten0 negb0 vss vss nmos_lvt nfin=1
N120 sourcen sinkgaten0 vss vss nmos_lvt nfin=2

* bit 1, 2 units of 6.6 uA at tt
N130 nandpos1 off1 vss vss nmos_lvt nfin=1
N131 posb1 sign_b nandpos1 vss nmos_lvt nfin=1
N132 posb1 off1 vdd vdd pmos_lvt nfin=1
N133 posb1 sign_b vdd vdd pmos_lvt nfin=1
N134 pos1 posb1 vss vss nmos_lvt nfin=1
N135 pos1 posb1 vdd vdd pmos_lvt nfin=1
N136 nandneg1 off1 vss vss nmos_lvt nfin=1
N137 negb1 off5 nandneg1 vss nmos_lvt nfin=1
N138 negb1 off1 vdd vdd pmos_lvt nfin=1
N139 negb1 off5 vdd vdd pmos_lvt nfin=1
N140 neg1 negb1 vss vss nmos_lvt nfin=1
N141 neg1 negb1 vdd vdd pmos_lvt nfin=1
N142 cell1 pbias vdd vdd pmos_lvt nfin=20
N143 sourcen posb1 cell1 vdd pmos_slvt nfin=40
N144 sourcep negb1 cell1 vdd pmos_slvt nfin=40
N145 sinkgatep1 pos1 sinkbias vss nmos_lvt nfin=1
N146 sinkgatep1 posb1 vss vss nmos_lvt nfin=1
N147 sourcep sinkgatep1 vss vss nmos_lvt nfin=4
N148 sinkgaten1 neg1 sinkbias vss nmos_lvt nfin=1
N149 sinkgaten1 negb1 vss vss nmos_lvt nfin=1
N150 sourcen sinkgaten1 vss vss nmos_lvt nfin=4

* bit 2, 4 units of 6.6 uA at tt
N160 nandpos2 off2 vss vss nmos_lvt nfin=1
N161 posb2 sign_b nandpos2 vss nmos_lvt nfin=1
N162 posb2 off2 vdd vdd pmos_lvt nfin=1
N163 posb2 sign_b vdd vdd pmos_lvt nfin=1
N164 pos2 posb2 vss vss nmos_lvt nfin=1
N165 pos2 posb2 vdd vdd pmos_lvt nfin=1
N166 nandneg2 off2 vss vss nmos_lvt nfin=1
N167 negb2 off5 nandneg2 vss nmos_lvt nfin=1
N168 negb2 off2 vdd vdd pmos_lvt nfin=1
N169 negb2 off5 vdd vdd pmos_lvt nfin=1
N170 neg2 negb2 vss vss nmos_lvt nfin=1
N171 neg2 negb2 vdd vdd pmos_lvt nfin=1
N172 cell2 pbias vdd vdd pmos_lvt nfin=40
N173 sourcen posb2 cell2 vdd pmos_slvt nfin=80
N174 sourcep negb2 cell2 vdd pmos_slvt nfin=80
N175 sinkgatep2 pos2 sinkbias vss nmos_lvt nfin=1
N176 sinkgatep2 posb2 vss vss nmos_lvt nfin=1
N177 sourcep sinkgatep2 vss vss nmos_lvt nfin=8
N178 sinkgaten2 neg2 sinkbias vss nmos_lvt nfin=1
N179 sinkgaten2 negb2 vss vss nmos_lvt nfin=1
N180 sourcen sinkgaten2 vss vss nmos_lvt nfin=8

* bit 3, 8 units of 6.6 uA at tt
N190 nandpos3 off3 vss vss nmos_lvt nfin=1
N191 posb3 sign_b nandpos3 vss nmos_lvt nfin=1
N192 posb3 off3 vdd vdd pmos_lvt nfin=1
N193 posb3 sign_b vdd vdd pmos_lvt nfin=1
N194 pos3 posb3 vss vss nmos_lvt nfin=1
N195 pos3 posb3 vdd vdd pmos_lvt nfin=1
N196 nandneg3 off3 vss vss nmos_lvt nfin=1
N197 negb3 off5 nandneg3 vss nmos_lvt nfin=1
N198 negb3 off3 vdd vdd pmos_lvt nfin=1
N199 negb3 off5 vdd vdd pmos_lvt nfin=1
N200 neg3 negb3 vss vss nmos_lvt nfin=1
N201 neg3 negb3 vdd vdd pmos_lvt nfin=1
N202 cell3 pbias vdd vdd pmos_lvt nfin=80
N203 sourcen posb3 cell3 vdd pmos_slvt nfin=160
N204 sourcep negb3 cell3 vdd pmos_slvt nfin=160
N205 sinkgatep3 pos3 sinkbias vss nmos_lvt nfin=1
N206 sinkgatep3 posb3 vss vss nmos_lvt nfin=1
N207 sourcep sinkgatep3 vss vss nmos_lvt nfin=16
N208 sinkgaten3 neg3 sinkbias vss nmos_lvt nfin=1
N209 sinkgaten3 negb3 vss vss nmos_lvt nfin=1
N210 sourcen sinkgaten3 vss vss nmos_lvt nfin=16

* bit 4, 16 units of 6.6 uA at tt
N220 nandpos4 off4 vss vss nmos_lvt nfin=1
N221 posb4 sign_b nandpos4 vss nmos_lvt nfin=1
N222 posb4 off4 vdd vdd pmos_lvt nfin=1
N223 posb4 sign_b vdd vdd pmos_lvt nfin=1
N224 pos4 posb4 vss vss nmos_lvt nfin=1
N225 pos4 posb4 vdd vdd pmos_lvt nfin=1
N226 nandneg4 off4 vss vss nmos_lvt nfin=1
N227 negb4 off5 nandneg4 vss nmos_lvt nfin=1
N228 negb4 off4 vdd vdd pmos_lvt nfin=1
N229 negb4 off5 vdd vdd pmos_lvt nfin=1
N230 neg4 negb4 vss vss nmos_lvt nfin=1
N231 neg4 negb4 vdd vdd pmos_lvt nfin=1
N232 cell4 pbias vdd vdd pmos_lvt nfin=160
N233 sourcen posb4 cell4 vdd pmos_slvt nfin=320
N234 sourcep negb4 cell4 vdd pmos_slvt nfin=320
N235 sinkgatep4 pos4 sinkbias vss nmos_lvt nfin=1
N236 sinkgatep4 posb4 vss vss nmos_lvt nfin=1
N237 sourcep sinkgatep4 vss vss nmos_lvt nfin=32
N238 sinkgaten4 neg4 sinkbias vss nmos_lvt nfin=1
N239 sinkgaten4 negb4 vss vss nmos_lvt nfin=1
N240 sourcen sinkgaten4 vss vss nmos_lvt nfin=32

Ccal_enb cal_enb vss {wire_cap}
Cgate gate vss {wire_cap}
Ctailbias tailbias vss {wire_cap}
Csourcep sourcep vss {wire_cap}
Csourcen sourcen vss {wire_cap}
Cboostp0 boostp0 vss {wire_cap}
Cboostn0 boostn0 vss {wire_cap}
Cboostp1 boostp1 vss {wire_cap}
Cboostn1 boostn1 vss {wire_cap}
Coutp outp vss {wire_cap}
Coutn outn vss {wire_cap}
Cpbias pbias vss {wire_cap}
Csinkbias sinkbias vss {wire_cap}
Csign_b sign_b vss {wire_cap}
Cnandpos0 nandpos0 vss {wire_cap}
Cposb0 posb0 vss {wire_cap}
Cpos0 pos0 vss {wire_cap}
Cnandneg0 nandneg0 vss {wire_cap}
Cnegb0 negb0 vss {wire_cap}
Cneg0 neg0 vss {wire_cap}
Ccell0 cell0 vss {wire_cap}
Csinkgatep0 sinkgatep0 vss {wire_cap}
Csinkgaten0 sinkgaten0 vss {wire_cap}
Cnandpos1 nandpos1 vss {wire_cap}
Cposb1 posb1 vss {wire_cap}
Cpos1 pos1 vss {wire_cap}
Cnandneg1 nandneg1 vss {wire_cap}
Cnegb1 negb1 vss {wire_cap}
Cneg1 neg1 vss {wire_cap}
Ccell1 cell1 vss {wire_cap}
Csinkgatep1 sinkgatep1 vss {wire_cap}
Csinkgaten1 sinkgaten1 vss {wire_cap}
Cnandpos2 nandpos2 vss {wire_cap}
Cposb2 posb2 vss {wire_cap}
Cpos2 pos2 vss {wire_cap}
Cnandneg2 nandneg2 vss {wire_cap}
Cnegb2 negb2 vss {wire_cap}
Cneg2 neg2 vss {wire_cap}
Ccell2 cell2 vss {wire_cap}
Csinkgatep2 sinkgatep2 vss {wire_cap}
Csinkgaten2 sinkgaten2 vss {wire_cap}
Cnandpos3 nandpos3 vss {wire_cap}
Cposb3 posb3 vss {wire_cap}
Cpos3 pos3 vss {wire_cap}
Cnandneg3 nandneg3 vss {wire_cap}
Cnegb3 negb3 vss {wire_cap}
Cneg3 neg3 vss {wire_cap}
Ccell3 cell3 vss {wire_cap}
Csinkgatep3 sinkgatep3 vss {wire_cap}
Csinkgaten3 sinkgaten3 vss {wire_cap}
Cnandpos4 nandpos4 vss {wire_cap}
Cposb4 posb4 vss {wire_cap}
Cpos4 pos4 vss {wire_cap}
Cnandneg4 nandneg4 vss {wire_cap}
Cnegb4 negb4 vss {wire_cap}
Cneg4 neg4 vss {wire_cap}
Ccell4 cell4 vss {wire_cap}
Csinkgatep4 sinkgatep4 vss {wire_cap}
Csinkgaten4 sinkgaten4 vss {wire_cap}
.ends ctle
