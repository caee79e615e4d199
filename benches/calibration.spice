.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/circuits/promixcal.spice

* PLANTED OFFSET
* Unequal kit resistors from if_p and if_n to ground load the IF outputs
* unevenly and shift the output by about 50 mV. The deck sets their lengths.
XRpull_p if_p 0 0 sky130_fd_pr__res_high_po_0p35 l={pull_p}
XRpull_n if_n 0 0 sky130_fd_pr__res_high_po_0p35 l={pull_n}

* en rises off the clock grid, once the bias has settled from its operating point
.param enable=313.7n stop={enable+1.4u}
.csparam supply={vdd}
.csparam stop={stop}

Vdd vdd 0 {vdd}
Xrf rf_in rf_source
Xlo lo_p lo_n lo_source
Xload if_p if_n if_load
Vclk clk_open 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
Rclk clk_open clk 50
Ven en_open 0 pwl(0 0 {enable} 0 {enable+1n} {vdd})
Ren en_open en 50
Xdut rf_in lo_p lo_n if_p if_n clk en done vdd 0 promixcal
