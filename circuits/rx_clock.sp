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
* the last tap sees a stage input like the others
Xload line4 loaddummy vdd vss dll_buffer

* taps
Xb0 line0 ph0 vdd vss dll_buffer
Xb1 line1 ph90 vdd vss dll_buffer
Xb2 line2 ph180 vdd vss dll_buffer
Xb3 line3 ph270 vdd vss dll_buffer

* detector inputs through the same buffers as the taps
Xbref line0 ref vdd vss dll_buffer
Xbfb line4 fb vdd vss dll_buffer
Xpfd ref fb dll_reset up dn vdd vss dll_pfd
Xcp up dn dll_reset vctrl nbias vdd vss dll_cp
* loop capacitor: 150 fF, because with 300 fF the loop took 20 ns at ss to slew the control
* voltage over the flat top of the line's curve; at ff, where the line is steepest, each cycle
* still corrects under three quarters of the error
Cloop vctrl vss {150f*cap_scale}
* the lock detector also holds the loop in reset while no WCK arrives
Xlock ref fb reset_dll locked dll_reset vdd vss dll_lock

Cline0 line0 vss {wire_cap}
Cline1 line1 vss {wire_cap}
Cline2 line2 vss {wire_cap}
Cline3 line3 vss {wire_cap}
Cline4 line4 vss {wire_cap}
Cloaddummy loaddummy vss {wire_cap}
Cref ref vss {wire_cap}
Cfb fb vss {wire_cap}
Cdll_reset dll_reset vss {wire_cap}
Cup up vss {wire_cap}
Cdn dn vss {wire_cap}
Cph0 ph0 vss {wire_cap}
Cph90 ph90 vss {wire_cap}
Cph180 ph180 vss {wire_cap}
Cph270 ph270 vss {wire_cap}
Clocked locked vss {wire_cap}
Cvctrl vctrl vss {wire_cap}
.ends rx_clock
