* ramp_cal: self-calibration that en, held high through a 10 ns supply ramp, starts with the LO running
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice
.include $ROOT/circuits/promixcal.spice

* The row sweeps start, the ramp's start, over one clock period. The clock's
* first rising edge is at 25 ns. The run ends 300 ns after done, or at latest.
.param start=100n edge=10n latest={start+edge+5u} plant=-45u
.csparam supply={vdd}
.csparam ramp_end={start+edge}
.csparam latest={latest}

Vdd vdd_board 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source
Xload if_p if_n if_load
Vclk clk_source vss pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
Rclk clk_source clk_open 50
Xclk clk_open clk vdd vss logic_buffer
Ven en_source vss {vdd}
Ren en_source en_open 50
Xen en_open en vdd vss logic_buffer
Xdut rf_in lo_p lo_n if_p if_n clk en done vdd vss promixcal

* PLANTED OFFSET
* A current between the quad's load nodes stands for quad and load mismatch.
* plant defaults to -45 uA, which the search meets with codes -42 to -58 over
* the locked corners, inside the trim range. -64.06 uA gives about -82 mV at
* the IF with code 0 at ff, 85 C, 1.62 V.
Ioffset xdut.xfront.xcore.mix_n xdut.xfront.xcore.mix_p dc {plant}

.control
save v(if_p) v(if_n) v(done) v(xdut.bias_ready) v(xdut.xfront.ib_dac) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6)
let half = supply/2
stop when v(done) > $&half
tran 20p $&latest 0 20p
let finish = time[length(time)-1] + 300n
delete all
stop when time > $&finish
resume
set wr_singlescale
set wr_vecnames
wrdata ramp_cal.dat v(if_p) v(if_n) v(done) v(xdut.bias_ready) v(xdut.xfront.ib_dac) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6)
echo "vdd $&supply" > ramp_cal.txt
echo "ramp_end $&ramp_end" >> ramp_cal.txt
.endc
.end
