* cal_die: self-calibration of a mismatch die with no planted offset, and the code it keeps
.param pulses=0
.include $ROOT/benches/calibration.spice

.control
save v(if_p) v(if_n) v(en) v(done) i(vdd) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3)
+ v(xdut.trim4) v(xdut.trim5) v(xdut.trim6)
tran 20p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(if_p) v(if_n) v(en) v(done) i(vdd)
echo "vdd $&supply" > cal.txt
echo "pulled 0" >> cal.txt
* the code held once done has risen, two's complement
let half = supply/2
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level$bit find v(xdut.trim$bit) at=$&stop
  if level$bit > half
    let code = code + weight
  end
  let weight = weight*2
end
meas tran level6 find v(xdut.trim6) at=$&stop
if level6 > half
  let code = code - 64
end
print code
.endc
.end
