.subckt promixcal rf_in lo_p lo_n if_p if_n clk en done vdd vss wire=1

Xfront rf_in lo_p lo_n if_p if_n clk trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ cmp_en cmp bias_ready vdd vss frontend wire={wire}

* LOGIC
* The search logic runs in Icarus through d_cosim. Bridge delays stand for
* one standard-cell input and output, and every logic output drives a
* transistor inverter inside its block.
Ain [clk en bias_ready cmp] [clk_d en_d ready_d cmp_d] logic_in
Asar [clk_d en_d ready_d cmp_d] [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ cmp_en_d done_d] sar_logic
Aout [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d trim6_d cmp_en_d done_d]
+ [trim0_g trim1_g trim2_g trim3_g trim4_g trim5_g trim6_g cmp_en_g done_g] logic_out

* LOGIC RAILS
* A bridge drives against the simulator's ground, which is the board's once
* the package sits between board and die. Each output is carried over to the
* die's vss, where the logic's own cells sit, so that no logic output ties the
* die to the board past the bondwires.
Etrim0 trim0 vss trim0_g 0 1
Etrim1 trim1 vss trim1_g 0 1
Etrim2 trim2 vss trim2_g 0 1
Etrim3 trim3 vss trim3_g 0 1
Etrim4 trim4 vss trim4_g 0 1
Etrim5 trim5 vss trim5_g 0 1
Etrim6 trim6 vss trim6_g 0 1
Ecmp_en cmp_en vss cmp_en_g 0 1
Edone done vss done_g 0 1

.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p input_load=1f
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"]
.ends promixcal
