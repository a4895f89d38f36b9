.subckt rx_term pad vtt
* 40 ohm parallel termination to the termination supply
R1 pad vtt {40*res_scale}
.ends rx_term
