.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/circuits/promixcal.spice

* en rises off the clock grid, once the bias has settled from its operating point.
* The run ends 1.1 us after en, 0.2 us after done. Read at that end, the
* offset after trim of cal and cal_neg at the four corners lay within 2 uV of
* its value in runs that ended 0.2 us later (sign-off run of 2026-12-21).
* The including deck sets pulses, the clock's number of periods, or 0 to run it on.
.param enable=113.7n stop={enable+1.1u}
.csparam supply={vdd}
.csparam stop={stop}

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source
Xload if_p if_n if_load
Vclk clk_open vss pulse(0 {vdd} 0 1n 1n 24n 50n {pulses})
Rclk clk_open clk 50
Ven en_open vss pwl(0 0 {enable} 0 {enable+1n} {vdd})
Ren en_open en 50
Xdut rf_in lo_p lo_n if_p if_n clk en done vdd vss promixcal
