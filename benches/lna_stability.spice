* lna_stability: stability of the LNA with its package, 0.1 to 20 GHz
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source amplitude=0
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n vss vss vss vss vss vss vss vss vss cmp bias_ready vdd vss frontend

* PORTS
* Port 1 is the board side of Lg, port 2 the secondary, differential, with the
* quad left on it. Each is driven by a test current in turn.
Iport1 0 xrf.port dc 0 ac 0
Iport2 xdut.sec_n xdut.sec_p dc 0 ac 0

.control
alter @v.xrf.vrf[acmag]=0

alter @iport1[acmag]=1
ac dec 100 0.1e9 20e9
let z11 = v(xrf.port)
let z21 = v(xdut.sec_p, xdut.sec_n)

alter @iport1[acmag]=0
alter @iport2[acmag]=1
ac dec 100 0.1e9 20e9
let z12 = v(xrf.port)
let z22 = v(xdut.sec_p, xdut.sec_n)
let z11 = ac1.z11
let z21 = ac1.z21

* Y parameters, less the source's own 50 ohm on port 1
let det = z11*z22 - z12*z21
let y11 = 50*z22/det - 1
let y12 = -50*z12/det
let y21 = -50*z21/det
let y22 = 50*z11/det

* S parameters in 50 ohm at both ports
let d = (1 + y11)*(1 + y22) - y12*y21
let s11 = ((1 - y11)*(1 + y22) + y12*y21)/d
let s12 = -2*y12/d
let s21 = -2*y21/d
let s22 = ((1 + y11)*(1 - y22) + y12*y21)/d
let delta = s11*s22 - s12*s21
let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*(real(s11) - j(imag(s11)))) + mag(s12*s21))
let delta_mag = mag(delta)

let k_min = vecmin(k)
let delta_max = vecmax(delta_mag)
let mu_min = vecmin(mu)
let mu_min_ghz = vecmax((mu le mu_min)*real(frequency))/1e9
print k_min delta_max mu_min mu_min_ghz
set wr_singlescale
set wr_vecnames
wrdata lna_stability.dat mu k
.endc
.end
