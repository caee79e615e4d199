* comparator: decision time for 0.5 mV at the IF output from both previous states, IF amplifier driving
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice

* INPUT SEQUENCE
* One IF output level a clock period: -20 mV, +0.5 mV, +20 mV, -0.5 mV, -0.5 mV.
* The last trial repeats a negative decision, so a glitch on cmp shows there.
* A level is set by a current into the mix nodes, so the IF amplifier drives
* the comparator through its own output resistance and the IF load. The
* 0.5 mV levels come in 10 ns after the edge that decides the 20 mV level
* before them, which has resolved by then, and leave the IF path 40 ns to
* settle. The +20 mV level waits for the clock to fall, so the 0.5 mV
* decision before it runs undisturbed.
.param delay=20n period=50n edge=1n lead=10n
.param t1={delay+lead} t2={delay+period+25n} t3={delay+2*period+lead}
.csparam supply={vdd}
.csparam delay={delay}
.csparam period={period}

* IF output at no current (offset, V) and its slope against the current
* (ohms), from two operating points before the transient
.param offset=0 ohms=-1k drive=0
.param i_low={drive*(-20m-offset)/ohms} i_rise={drive*(0.5m-offset)/ohms}
.param i_high={drive*(20m-offset)/ohms} i_fall={drive*(-0.5m-offset)/ohms}

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source amplitude=0
Xload if_p if_n if_load
Vclk clk_open vss pulse(0 {vdd} {delay} 1n 1n 24n {period})
Rclk clk_open clk 50
Ven cmp_en vss {vdd}
Xdut rf_in lo_p lo_n if_p if_n clk vss vss vss vss vss vss vss cmp_en cmp bias_ready vdd vss frontend

* MIX-NODE CURRENT
Iprobe xdut.xcore.mix_p xdut.xcore.mix_n dc 0
Iinject xdut.xcore.mix_p xdut.xcore.mix_n pwl(0 {i_low} {t1} {i_low} {t1+edge} {i_rise} {t2} {i_rise}
+ {t2+edge} {i_high} {t3} {i_high} {t3+edge} {i_fall})

.control
save v(if_p) v(if_n) v(clk) v(cmp)

* IF OUTPUT AGAINST CURRENT
* Comparator in reset, as the clock starts low
op
let output = v(if_p) - v(if_n)
set offset = "$&output"
alter iprobe dc = 1u
op
let ohms = (v(if_p) - v(if_n) - $offset)/1e-6
set ohms = "$&ohms"
echo "IF output $offset V at no current, slope $ohms ohm"
alterparam offset = $offset
alterparam ohms = $ohms
alterparam drive = 1
reset

tran 10p 270n 0 50p
let half = supply/2
let input = v(if_p) - v(if_n)

* +0.5 mV after a negative decision, second clock edge
meas tran clk_rise2 when v(clk)=$&half rise=2
meas tran clk_fall2 when v(clk)=$&half fall=2
meas tran cmp_rise when v(cmp)=$&half rise=1 from=$&clk_rise2 to=$&clk_fall2
let before2 = clk_rise2 - 0.5e-9
meas tran input_rise find input at=$&before2

* -0.5 mV after a positive decision, fourth clock edge
meas tran clk_rise4 when v(clk)=$&half rise=4
meas tran clk_fall4 when v(clk)=$&half fall=4
meas tran cmp_fall when v(cmp)=$&half fall=1 from=$&clk_rise4 to=$&clk_fall4
let before4 = clk_rise4 - 0.5e-9
meas tran input_fall find input at=$&before4

* repeated -0.5 mV, fifth clock edge to the end
meas tran clk_rise5 when v(clk)=$&half rise=5
meas tran hold_peak_v max v(cmp) from=$&clk_rise5 to=270n

let input_rise_mv = input_rise*1e3
let input_fall_mv = input_fall*1e3
let decide_rise_ns = (cmp_rise - clk_rise2)*1e9
let decide_fall_ns = (cmp_fall - clk_rise4)*1e9
print input_rise_mv input_fall_mv decide_rise_ns decide_fall_ns

* INPUT CHECK
* decide_ns is printed only when both inputs lay within 0.05 mV of 0.5 mV
let missed = 0
if abs(input_rise_mv - 0.5) > 0.05
  let missed = 1
end
if abs(input_fall_mv + 0.5) > 0.05
  let missed = 1
end
if missed > 0
  echo "error: the IF output missed 0.5 mV at a decision"
else
  let decide_ns = decide_rise_ns
  if decide_fall_ns > decide_rise_ns
    let decide_ns = decide_fall_ns
  end
  print decide_ns
end
.endc
.end
