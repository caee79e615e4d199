* lna_alone: input reflection of the LNA alone over 2.40 to 2.50 GHz, with the pad, package and Ls
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/source_coil.spice
.include $ROOT/circuits/transformer.spice
.include $ROOT/circuits/bias.spice

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source amplitude=0
Xlna rf_in lna_out source ib_lna vdd vss lna
Xcoil source vss source_coil
Xbias ib_lna ib_tail ib_if ib_dac ib_lo bias_ready vdd vss bias

* QUAD STAND-IN
* With the LO running, the extracted core's quad takes 514 - j163 ohm between
* sec_p and sec_n at 2.45 GHz (100 uA drive, tt), so 514 ohm of poly stands
* for it. The centre tap sits on vss, where the tail holds it for the
* differential signal, and the other bias outputs sink into vss.
Xxfmr lna_out vdd sec_p vss sec_n transformer
XRquad sec_p sec_n vss sky130_fd_pr__res_high_po w=5.73 l=8
Rtail ib_tail vss 1k
Rif ib_if vss 1k
Rdac ib_dac vss 1k
Rlo ib_lo vss 1k

.control
ac lin 101 2.40e9 2.50e9
let s11 = 2*v(xrf.port) - 1
let s11_mag = db(s11)
meas ac s11_db max s11_mag
meas ac s11_center find s11_mag at=2.45e9
set wr_singlescale
set wr_vecnames
wrdata lna_alone.dat s11_mag
.endc
.end
