* trim: bit weights, extremes, step, ranges and offset before trim, LO running
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice

* CODE SEQUENCE
* Slots of 70 ns after 100 ns of start-up hold the codes
* 0, 1, 2, 4, 8, 16, 32, 63, -1, -64. Each slot is averaged over its last
* 49 LO periods (20.04 ns), after 50 ns of settling. With 100 ns slots after
* 300 ns, the output at code 0 averaged up to 100 ns and up to 300 ns differed
* by under 1 uV, and the slowest slot (-64 at ss_hot), averaged after 30 ns,
* lay within 60 uV of its settled value, about twelve times closer each 10 ns
* later (trim of the sign-off run of 2026-12-21, four corners).
.param hold=70n start=100n edge=1n
.param s1={start+hold} s2={start+2*hold} s7={start+7*hold} s8={start+8*hold} s9={start+9*hold}
.param high={vdd}

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n vss trim0 trim1 trim2 trim3 trim4 trim5 trim6 vss cmp bias_ready vdd vss frontend

* bit k alone in slot k+1, bits 0 to 5 in slots 7 and 8, bit 6 in slots 8 and 9
Vtrim0 trim0 vss pwl(0 0 {s1} 0 {s1+edge} {high} {s2} {high} {s2+edge} 0 {s7} 0 {s7+edge} {high} {s9} {high} {s9+edge} 0)
Vtrim1 trim1 vss pwl(0 0 {s2} 0 {s2+edge} {high} {s2+hold} {high} {s2+hold+edge} 0 {s7} 0 {s7+edge} {high} {s9} {high} {s9+edge} 0)
Vtrim2 trim2 vss pwl(0 0 {s2+hold} 0 {s2+hold+edge} {high} {s2+2*hold} {high} {s2+2*hold+edge} 0 {s7} 0 {s7+edge} {high} {s9} {high} {s9+edge} 0)
Vtrim3 trim3 vss pwl(0 0 {s2+2*hold} 0 {s2+2*hold+edge} {high} {s2+3*hold} {high} {s2+3*hold+edge} 0 {s7} 0 {s7+edge} {high} {s9} {high} {s9+edge} 0)
Vtrim4 trim4 vss pwl(0 0 {s2+3*hold} 0 {s2+3*hold+edge} {high} {s2+4*hold} {high} {s2+4*hold+edge} 0 {s7} 0 {s7+edge} {high} {s9} {high} {s9+edge} 0)
Vtrim5 trim5 vss pwl(0 0 {s2+4*hold} 0 {s2+4*hold+edge} {high} {s7} {high} {s7+edge} {high} {s9} {high} {s9+edge} 0)
Vtrim6 trim6 vss pwl(0 0 {s8} 0 {s8+edge} {high})

.control
save v(if_p) v(if_n)
tran 20p 0.81u 0 20p
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(if_p) v(if_n)
let slot = 70e-9
let window = 49/2.445e9
let first = 100e-9 + slot - window
echo "average $&window" > trim.txt
echo "code0 $&first" >> trim.txt
let at = first + slot
echo "code1 $&at" >> trim.txt
let at = first + 2*slot
echo "code2 $&at" >> trim.txt
let at = first + 3*slot
echo "code4 $&at" >> trim.txt
let at = first + 4*slot
echo "code8 $&at" >> trim.txt
let at = first + 5*slot
echo "code16 $&at" >> trim.txt
let at = first + 6*slot
echo "code32 $&at" >> trim.txt
let at = first + 7*slot
echo "code63 $&at" >> trim.txt
let at = first + 8*slot
echo "code-1 $&at" >> trim.txt
let at = first + 9*slot
echo "code-64 $&at" >> trim.txt
.endc
.end
