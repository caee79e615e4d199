* whole: supply ramp with en high, self-calibration, then a -50 dBm tone converted to 5 MHz
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/circuits/promixcal.spice

* The tone starts once the search has ended at every corner, settles for
* 100 ns and is read over one IF period. Done comes last at ss_cold, where
* the bias starts latest after the ramp.
.param ramp_time=1u tone=3.9u stop={tone+300n} rf_oc=2m
.csparam supply={vdd}
.csparam ramp={ramp_time}
.csparam tone={tone}
.csparam stop={stop}
.csparam rf_oc={rf_oc}

Vdd vdd_board 0 pwl(0 0 {ramp_time} {vdd})
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source amplitude={rf_oc} delay={tone}
Xlo lo_p_board lo_n_board lo_source
Xload if_p if_n if_load
Vclk clk_open vss pulse(0 {vdd} 0 1n 1n 24n 50n)
Rclk clk_open clk 50
Ven en_open vss {vdd}
Ren en_open en 50
Xdut rf_in lo_p lo_n if_p if_n clk en done vdd vss promixcal

.control
save v(if_p) v(if_n) v(done)
tran 20p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(if_p) v(if_n) v(done)
echo "vdd $&supply" > whole.txt
echo "ramp $&ramp" >> whole.txt
echo "tone $&tone" >> whole.txt
echo "rf_oc $&rf_oc" >> whole.txt
echo "if_hz 5e6" >> whole.txt
echo "periods 1" >> whole.txt
.endc
.end
