.subckt rx_clock_inv in out vdd vss
N1 out in vdd vdd pmos_lvt nfin=2
N2 out in vss vss nmos_lvt nfin=2
Cout out vss {wire_cap}
.ends rx_clock_inv

.subckt rx_clock_nand2 a b y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2
N2 y b vdd vdd pmos_lvt nfin=2
N3 y a mid vss nmos_lvt nfin=2
N4 mid b vss vss nmos_lvt nfin=2
Cmid mid vss {wire_cap}
Cy y vss {wire_cap}
.ends rx_clock_nand2

* tap buffer, input as light as a delay stage input
.subckt rx_clock_buf in out vdd vss
N1 mid in vdd vdd pmos_lvt nfin=2
N2 mid in vss vss nmos_lvt nfin=2
* 6 and 4 fins: about 30 fF of interpolator inputs and routing at 6 GHz
N3 out mid vdd vdd pmos_lvt nfin=6
N4 out mid vss vss nmos_lvt nfin=4
Cmid mid vss {wire_cap}
Cout out vss {wire_cap}
.ends rx_clock_buf

* lock detector: a resistor charges a capacitor while each cycle's up/dn mismatch
* pulse discharges it, so the flag rises only after the phase error has stayed
* under a few picoseconds for about ten cycles
.subckt rx_clock_lock up dn reset_dll locked vdd vss
X1 up upb vdd vss rx_clock_inv
X2 dn dnb vdd vss rx_clock_inv
X3 up dnb early vdd vss rx_clock_nand2
X4 upb dn late vdd vss rx_clock_nand2
X5 early late mismatch vdd vss rx_clock_nand2
N1 settle mismatch vss vss nmos_lvt nfin=2
N2 settle reset_dll vss vss nmos_lvt nfin=2
R1 vdd settle {100k*res_scale}
C1 settle vss {40f*cap_scale}
X6 settle flagb vdd vss rx_clock_inv
X7 flagb locked vdd vss rx_clock_inv
Cupb upb vss {wire_cap}
Cdnb dnb vss {wire_cap}
Cearly early vss {wire_cap}
Clate late vss {wire_cap}
Cmismatch mismatch vss {wire_cap}
Csettle settle vss {wire_cap}
Cflagb flagb vss {wire_cap}
Clocked locked vss {wire_cap}
.ends rx_clock_lock

.subckt rx_clock wck_t wck_c vtt reset_dll ph0 ph90 ph180 ph270 locked vctrl nbias vdd vss
* pads and receiver
Xterm_t wck_t vtt rx_term
Xterm_c wck_c vtt rx_term
Xrx wck_t wck_c line0 vdd vss clock_rx

* delay line
Xd1 line0 line1 vctrl vdd vss dll_delay
Xd2 line1 line2 vctrl vdd vss dll_delay
Xd3 line2 line3 vctrl vdd vss dll_delay
Xd4 line3 line4 vctrl vdd vss dll_delay
* dummy stage input on the last tap
Xload line4 loaddummy vdd vss rx_clock_inv

* taps
Xb0 line0 ph0 vdd vss rx_clock_buf
Xb1 line1 ph90 vdd vss rx_clock_buf
Xb2 line2 ph180 vdd vss rx_clock_buf
Xb3 line3 ph270 vdd vss rx_clock_buf

* detector inputs through the same buffers as the taps
Xbref line0 ref vdd vss rx_clock_buf
Xbfb line4 fb vdd vss rx_clock_buf
Xpfd ref fb reset_dll up dn vdd vss dll_pfd
Xcp up dn reset_dll vctrl nbias vdd vss dll_cp
* loop capacitor: with 80 uA each cycle corrects about a quarter of the error at tt and
* under two thirds at ff, where the line is steepest
Cloop vctrl vss {300f*cap_scale}
Xlock up dn reset_dll locked vdd vss rx_clock_lock

Cline0 line0 vss {wire_cap}
Cline1 line1 vss {wire_cap}
Cline2 line2 vss {wire_cap}
Cline3 line3 vss {wire_cap}
Cline4 line4 vss {wire_cap}
Cloaddummy loaddummy vss {wire_cap}
Cref ref vss {wire_cap}
Cfb fb vss {wire_cap}
Cup up vss {wire_cap}
Cdn dn vss {wire_cap}
Cph0 ph0 vss {wire_cap}
Cph90 ph90 vss {wire_cap}
Cph180 ph180 vss {wire_cap}
Cph270 ph270 vss {wire_cap}
Clocked locked vss {wire_cap}
Cvctrl vctrl vss {wire_cap}
.ends rx_clock
