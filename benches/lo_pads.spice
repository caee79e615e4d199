* lo_pads: loss of LO amplitude at the quad's gates from the LO pad diodes, 2.445 GHz
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/lo_pads.spice
.include $ROOT/build/extracted/core.reduced.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/transformer.spice

* TWO LO PATHS
* The same source, package and core twice, with the pad diodes on the first
* copy's LO pins only. The core is its reduced extraction, as in the front
* end's benches, so the LO pins carry the drawn Clo plates and wires beside
* the diodes. lo_source has no AC term, so an AC source of 0.5 V a side
* stands in series with each of its outputs. The differential drive holds
* sec_p, sec_n and the mix nodes still, so the primary is tied to vdd and the
* LNA left out. rf_in's board side is terminated in 50 ohm. A negative loss
* means that the diodes raise the gates' amplitude, because the LO bondwire
* resonates part of their capacitance.
Vdd vdd_board 0 {vdd}

Xlo_with lo_p_source_with lo_n_source_with lo_source
Vac_p_with lo_p_source_with lo_p_board_with dc 0 ac 0.5
Vac_n_with lo_n_source_with lo_n_board_with dc 0 ac 0.5 180
Xpackage_with rf_board_with lo_p_board_with lo_n_board_with vdd_board 0
+ rf_in_with lo_p_with lo_n_with vdd_with vss_with package
Rrf_with rf_board_with 0 50
Xpads lo_p_with lo_n_with vdd_with vss_with lo_pads
Xcore_with sec_p_with sec_n_with ct_with lo_p_with lo_n_with if_p_with if_n_with
+ vss_with vss_with vss_with vss_with vss_with vss_with vss_with vss_with cmp_with vss_with
+ ib_tail_with ib_if_with ib_dac_with ib_lo_with vdd_with vss_with core
Xbias_with ib_lna_with ib_tail_with ib_if_with ib_dac_with ib_lo_with ready_with vdd_with vss_with bias
Rlna_with ib_lna_with vss_with 1k
Xxfmr_with vdd_with vdd_with sec_p_with ct_with sec_n_with transformer
Xload_with if_p_with if_n_with if_load

Xlo_without lo_p_source_without lo_n_source_without lo_source
Vac_p_without lo_p_source_without lo_p_board_without dc 0 ac 0.5
Vac_n_without lo_n_source_without lo_n_board_without dc 0 ac 0.5 180
Xpackage_without rf_board_without lo_p_board_without lo_n_board_without vdd_board 0
+ rf_in_without lo_p_without lo_n_without vdd_without vss_without package
Rrf_without rf_board_without 0 50
Xcore_without sec_p_without sec_n_without ct_without lo_p_without lo_n_without if_p_without if_n_without
+ vss_without vss_without vss_without vss_without vss_without vss_without vss_without vss_without
+ cmp_without vss_without ib_tail_without ib_if_without ib_dac_without ib_lo_without vdd_without vss_without core
Xbias_without ib_lna_without ib_tail_without ib_if_without ib_dac_without ib_lo_without ready_without
+ vdd_without vss_without bias
Rlna_without ib_lna_without vss_without 1k
Xxfmr_without vdd_without vdd_without sec_p_without ct_without sec_n_without transformer
Xload_without if_p_without if_n_without if_load

.control
ac lin 1 2.445e9 2.445e9
let gate_with = mag(v(xcore_with.xquad_gate_p) - v(xcore_with.xquad_gate_n))
let gate_without = mag(v(xcore_without.xquad_gate_p) - v(xcore_without.xquad_gate_n))
let pin_with = mag(v(lo_p_with) - v(lo_n_with))
let pin_without = mag(v(lo_p_without) - v(lo_n_without))
let loss_db = 20*log10(gate_without/gate_with)
let pin_loss_db = 20*log10(pin_without/pin_with)
print loss_db pin_loss_db
.endc
.end
