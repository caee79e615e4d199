* lna_bias: LNA drain current from the bias block, operating point with the LO off
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source amplitude=0
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n vss vss vss vss vss vss vss vss vss cmp bias_ready vdd vss frontend

.control
op
* The source coil's series resistor carries the whole drain current at DC.
let i_lna_ma = v(xdut.xcoil.loss, vss)/3.848*1e3
let idd_ma = -i(vdd)*1e3
print i_lna_ma idd_ma
.endc
.end
