* comparator: decision time for 0.5 mV from both previous states
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice

* INPUT SEQUENCE
* One differential value a clock period, changed in the middle of the reset
* phase: -20 mV, +0.5 mV, +20 mV, -0.5 mV, -0.5 mV. The last trial repeats a
* negative decision, so a glitch on cmp shows there.
.param delay=20n period=50n edge=1n
.param change={delay+35n}
.param t1={change} t2={change+period} t3={change+2*period} t4={change+3*period}
.param rforce=1g
.csparam supply={vdd}
.csparam delay={delay}
.csparam period={period}

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source amplitude=0
Xload if_p if_n if_load
Vclk clk_open vss pulse(0 {vdd} {delay} 1n 1n 24n {period})
Rclk clk_open clk 50
Ven cmp_en vss {vdd}
Xdut rf_in lo_p lo_n if_p if_n clk vss vss vss vss vss vss vss cmp_en cmp bias_ready vdd vss frontend

* IF FORCING
* Half the differential value on each side of a common-mode source. The
* forcing resistors stay open for the operating point, which gives the IF
* common mode, and close to 2 ohm for the transient.
Vcm force_cm vss 1.2
Vhalf_p force_p force_cm pwl(0 -10m {t1} -10m {t1+edge} 0.25m {t2} 0.25m {t2+edge} 10m {t3} 10m {t3+edge} -0.25m)
Vhalf_n force_cm force_n pwl(0 -10m {t1} -10m {t1+edge} 0.25m {t2} 0.25m {t2+edge} 10m {t3} 10m {t3+edge} -0.25m)
Rforce_p force_p if_p {rforce}
Rforce_n force_n if_n {rforce}

.control
save v(if_p) v(if_n) v(clk) v(cmp)
op
let common = (v(if_p) + v(if_n))/2
let common_v = common
print common_v
alter vcm dc = $&common_v
alter rforce_p = 2
alter rforce_n = 2

tran 10p 270n 0 50p
let half = supply/2

* +0.5 mV after a negative decision, second clock edge
meas tran clk_rise2 when v(clk)=$&half rise=2
meas tran clk_fall2 when v(clk)=$&half fall=2
meas tran cmp_rise when v(cmp)=$&half rise=1 from=$&clk_rise2 to=$&clk_fall2

* -0.5 mV after a positive decision, fourth clock edge
meas tran clk_rise4 when v(clk)=$&half rise=4
meas tran clk_fall4 when v(clk)=$&half fall=4
meas tran cmp_fall when v(cmp)=$&half fall=1 from=$&clk_rise4 to=$&clk_fall4

* repeated -0.5 mV, fifth clock edge to the end
meas tran clk_rise5 when v(clk)=$&half rise=5
meas tran hold_peak_v max v(cmp) from=$&clk_rise5 to=270n

let decide_rise_ns = (cmp_rise - clk_rise2)*1e9
let decide_fall_ns = (cmp_fall - clk_rise4)*1e9
let decide_ns = decide_rise_ns
if decide_fall_ns > decide_rise_ns
  let decide_ns = decide_fall_ns
end
print decide_rise_ns decide_fall_ns decide_ns
.endc
.end
