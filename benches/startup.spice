* startup: supply ramp with en high and the LO off, bias start-up, bias_ready and the trim it leads to against a planted offset
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/circuits/promixcal.spice

* ramp comes from the row's conditions (1 us and 100 us)
.param stop={ramp+4.5u} plant=-45u

* The clock's edges set the time step, so on the slow ramp it starts once the
* supply passes 1.35 V, while the logic is still held in reset below the
* 1.46 V or more at which bias_ready can rise and at least 1 us before it
* does. On the fast ramp it runs from the start.
.param clock_start={ramp > 10u ? ramp*1.35/vdd : 0}
.csparam ramp={ramp}
.csparam stop={stop}
.csparam supply={vdd}

Vdd vdd_board 0 pwl(0 0 {ramp} {vdd})
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source amplitude=0
Xload if_p if_n if_load
Vclk clk_open vss pulse(0 {vdd} {clock_start} 1n 1n 24n 50n)
Rclk clk_open clk 50
Ven en_open vss {vdd}
Ren en_open en 50
Xdut rf_in lo_p lo_n if_p if_n clk en done vdd vss promixcal

* PLANTED OFFSET
* A current between the quad's load nodes stands for quad and load mismatch.
* plant defaults to -45 uA, which the search meets with codes -42 to -58 over
* the locked corners, inside the trim range. -64.06 uA gives about -82 mV at
* the IF with code 0 at ff, 85 C, 1.62 V.
Ioffset xdut.xfront.xcore.mix_n xdut.xfront.xcore.mix_p dc {plant}

.control
save v(if_p) v(if_n) v(done) v(xdut.bias_ready) v(vdd) i(vdd)
tran 1n $&stop 0 100n
let supply_current = -i(vdd)
let half = supply/2
meas tran current_at when supply_current=4m rise=1
meas tran peak_current max supply_current
meas tran ready_at when v(xdut.bias_ready)=$&half rise=1
meas tran ready_vdd find v(vdd) when v(xdut.bias_ready)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
let from = stop - 100n
let output = v(if_p) - v(if_n)
meas tran offset_v avg output from=$&from to=$&stop
let time_us = (current_at - ramp)*1e6
if time_us < 0
  let time_us = 0
end
let offset_mv = abs(offset_v)*1e3
let ready_us = ready_at*1e6
let done_us = (done_at - ramp)*1e6
let peak_ma = peak_current*1e3
print time_us ready_us done_us offset_mv peak_ma
.endc
.end
