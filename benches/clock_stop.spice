* clock_stop: cal with the clock stopped after done, or running on (stopped=0), for the code and offset it leaves
.param pull_p=10 pull_n=80 stopped=1

* CLOCK
* en comes at 113.7 ns, the logic leaves reset at the clock edge of 150 ns, and
* done rises 17 edges later, at the edge of 1.000 us (two synchroniser cycles,
* two settling phases and seven trials of two cycles). The clock makes one
* more pulse, so the first edge it leaves out comes 100 ns after done.
.param done_edge=20 pulses={stopped*(done_edge+2)}
.csparam stopped={stopped}
.include $ROOT/benches/calibration.spice

* PLANTED OFFSET
* As in cal. The 0 V sources read the current into the pulls, which the
* supply current leaves out.
Vpull_p if_p pull_p 0
Vpull_n if_n pull_n 0
XRpull_p pull_p vss vss sky130_fd_pr__res_high_po_0p35 l={pull_p}
XRpull_n pull_n vss vss sky130_fd_pr__res_high_po_0p35 l={pull_n}

.control
save v(if_p) v(if_n) v(en) v(done) v(clk) i(vdd) i(vpull_p) i(vpull_n) v(xdut.trim0) v(xdut.trim1)
+ v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6)
tran 20p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata clock_stop.dat v(if_p) v(if_n) v(en) v(done) v(clk) i(vdd) i(vpull_p) i(vpull_n) v(xdut.trim0)
+ v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6)
echo "vdd $&supply" > clock_stop.txt
echo "pulled 1" >> clock_stop.txt
echo "stopped $&stopped" >> clock_stop.txt
.endc
.end
