* lna_bias: LNA drain current from the bias block, operating point with the LO off
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice

Vdd vdd 0 {vdd}
Xrf rf_in rf_source
Xlo lo_p lo_n lo_source amplitude=0
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n 0 0 0 0 0 0 0 0 0 cmp bias_ready vdd 0 frontend

.control
op
* The source coil's series resistor carries the whole drain current at DC.
let i_lna_ma = v(xdut.xlna.source_coil)/2.213*1e3
let idd_ma = -i(vdd)*1e3
print i_lna_ma idd_ma
.endc
.end
