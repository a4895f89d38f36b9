.subckt rx_lane pad vtt vref nbias ph0 ph90 ph180 ph270 pi4 pi3 pi2 pi1 pi0 ctle1 ctle0 dfe3 dfe2 dfe1 dfe0
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 co5 co4 co3 co2 co1 co0 cal_en
+ data0 data1 data2 data3 data4 data5 data6 data7 clk_div dcc_ctrl vdd vss

* termination and equaliser
xterm pad vtt rx_term
xctle pad vref ctle_p ctle_n ctle1 ctle0 co5 co4 co3 co2 co1 co0 cal_en nbias vdd vss ctle

* half-rate dfe, each tap from the other path
xsum_even ctle_p ctle_n q_odd qb_odd sum_even_p sum_even_n dfe3 dfe2 dfe1 dfe0 cal_en nbias vdd vss dfe_summer
xsum_odd ctle_p ctle_n q_even qb_even sum_odd_p sum_odd_n dfe3 dfe2 dfe1 dfe0 cal_en nbias vdd vss dfe_summer
xslice_even sum_even_p sum_even_n clk q_even qb_even te5 te4 te3 te2 te1 te0 vdd vss slicer
xslice_odd sum_odd_p sum_odd_n clkb q_odd qb_odd to5 to4 to3 to2 to1 to0 vdd vss slicer

* 1:4 per path
xdemux q_even q_odd clk clkb data0 data1 data2 data3 data4 data5 data6 data7 clk_div vdd vss demux

* lane clock
xpi ph0 ph90 ph180 ph270 pi4 pi3 pi2 pi1 pi0 pi_out vdd vss pi
xdcc pi_out dcc_out clk clkb dcc_ctrl vdd vss dcc
xbuf dcc_out clk clkb vdd vss clk_buffer
.ends rx_lane
