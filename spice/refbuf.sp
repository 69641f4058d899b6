* Reference buffer: squares the 125 MHz reference and drives the DTC input
.subckt refbuf in out vdd vss

* small first stage keeps the load on the reference pin low
xinv_in mid in vdd vss sg13g2_inv_2
* inv_8 gives a sharp edge into the first DTC driver, so its noise adds little jitter
xinv_out out mid vdd vss sg13g2_inv_8

* estimated wire loads
c_wire_mid mid vss 1f
c_wire_out out vss 3f
.ends
