* lna_noise: noise figure across the secondary, quad at vlo, 2.40 to 2.50 GHz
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
noise v(xdut.sec_p, xdut.sec_n) v.xrf.vrf lin 21 2.40e9 2.50e9
setplot noise1
* The source resistor is noiseless, so its 290 K share 4 k T0 50 ohm is added here.
let source = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/source)
let nf_db = vecmax(nf)
let nf_center = nf[10]
print nf_db nf_center
set wr_singlescale
set wr_vecnames
wrdata lna_noise.dat nf
.endc
.end
