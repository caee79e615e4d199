* core_trim: trim step and ranges of the core alone, from operating points at each code, LO off
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/transformer.spice
.include $ROOT/circuits/bias.spice

* The secondary is the transformer's, with its primary idling at the supply
* behind the cascode's output resistance, about 2 kohm of kit poly. About
* 1 kohm of the same loads ib_lna in place of the LNA's bias input.
.param code=0
Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
XRcascode vdd primary vss sky130_fd_pr__res_high_po_0p69 l=3.13
Xxfmr primary vdd sec_p ct sec_n transformer
Xlo lo_p_board lo_n_board lo_source amplitude=0
Xload if_p if_n if_load
Xrf rf_board rf_source
Xbias ib_lna ib_tail ib_if ib_dac ib_lo bias_ready vdd vss bias
XRlna ib_lna vss vss sky130_fd_pr__res_high_po_0p69 l=1
Xcore sec_p sec_n ct lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ vss cmp vss ib_tail ib_if ib_dac ib_lo vdd vss core

* CODE
* Bit k of the two's complement code, from code + 128
Vtrim0 trim0 vss {vdd*(floor((code+128)/1) - 2*floor((code+128)/2))}
Vtrim1 trim1 vss {vdd*(floor((code+128)/2) - 2*floor((code+128)/4))}
Vtrim2 trim2 vss {vdd*(floor((code+128)/4) - 2*floor((code+128)/8))}
Vtrim3 trim3 vss {vdd*(floor((code+128)/8) - 2*floor((code+128)/16))}
Vtrim4 trim4 vss {vdd*(floor((code+128)/16) - 2*floor((code+128)/32))}
Vtrim5 trim5 vss {vdd*(floor((code+128)/32) - 2*floor((code+128)/64))}
Vtrim6 trim6 vss {vdd*(floor((code+128)/64) - 2*floor((code+128)/128))}

.control
echo "" > core_trim.txt
foreach value 0 -1 1 2 4 8 16 32 -64 63
  alterparam code=$value
  reset
  op
  let output = v(if_p) - v(if_n)
  echo "code$value $&output" >> core_trim.txt
end
.endc
.end
