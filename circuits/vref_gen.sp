.subckt vref_gen vref vdd vss
* 19.9/24 = 0.829 of vdd, 29 uA at tt
R1 vdd vref {4.1k*res_scale}
R2 vref vss {19.9k*res_scale}

* decap: the 3.4 kohm source alone would let kickback through
C1 vref vss {2p*cap_scale}
Cvref vref vss {wire_cap}
.ends vref_gen
