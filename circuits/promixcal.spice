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
+ [trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp_en done] logic_out

.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p input_load=1f
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"]
.ends promixcal
