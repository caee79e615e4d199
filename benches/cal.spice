* cal: self-calibration against a planted IF offset pulling if_p low, LO running, RF port in 50 ohm
.param pull_p=10 pull_n=80
.include $ROOT/benches/calibration.spice

* PLANTED OFFSET
* Unequal kit resistors from if_p and if_n to ground load the IF outputs
* unevenly and shift the output by about 50 mV.
XRpull_p if_p vss vss sky130_fd_pr__res_high_po_0p35 l={pull_p}
XRpull_n if_n vss vss sky130_fd_pr__res_high_po_0p35 l={pull_n}

.control
save v(if_p) v(if_n) v(en) v(done) i(vdd)
tran 20p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(if_p) v(if_n) v(en) v(done) i(vdd)
echo "vdd $&supply" > cal.txt
.endc
.end
