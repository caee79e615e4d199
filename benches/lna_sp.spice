* lna_sp: input reflection over 2.40 to 2.50 GHz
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
ac lin 101 2.40e9 2.50e9
let s11 = 2*v(xrf.port) - 1
let s11_mag = db(s11)
meas ac s11_db max s11_mag
meas ac s11_center find s11_mag at=2.45e9
set wr_singlescale
set wr_vecnames
wrdata lna_sp.dat s11_mag
.endc
.end
