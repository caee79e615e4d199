* cal: self-calibration against a planted IF offset pulling if_p low, LO running, RF port in 50 ohm
.param pull_p=10 pull_n=80 pulses=0
.include $ROOT/benches/calibration.spice

* PLANTED OFFSET
* Unequal kit resistors from if_p and if_n to ground load the IF outputs
* unevenly and shift the output by about 50 mV. The 0 V sources read the
* current into them, which the supply current leaves out.
Vpull_p if_p pull_p 0
Vpull_n if_n pull_n 0
XRpull_p pull_p vss vss sky130_fd_pr__res_high_po_0p35 l={pull_p}
XRpull_n pull_n vss vss sky130_fd_pr__res_high_po_0p35 l={pull_n}

.control
save v(if_p) v(if_n) v(en) v(done) i(vdd) i(vpull_p) i(vpull_n)
tran 20p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(if_p) v(if_n) v(en) v(done) i(vdd) i(vpull_p) i(vpull_n)
echo "vdd $&supply" > cal.txt
echo "pulled 1" >> cal.txt
.endc
.end
