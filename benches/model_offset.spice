* model_offset: one mismatch die, stepped code by code by promixcal.model_offset

* STEPS
* lo sets the LO amplitude, b0 to b6 the trim bits, enable the comparator and
* half-step cell, probe and drive the mix-node currents.
.param lo=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 enable=0 probe=0 drive=0
.param level=0 ohms=-1k centre=0 span=4m cycles=50 period=50n

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source
Xlo lo_p_board lo_n_board lo_source amplitude={lo}
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp_en cmp bias_ready vdd vss frontend

* LOGIC INPUTS
Vtrim0 trim0 vss {b0*vdd}
Vtrim1 trim1 vss {b1*vdd}
Vtrim2 trim2 vss {b2*vdd}
Vtrim3 trim3 vss {b3*vdd}
Vtrim4 trim4 vss {b4*vdd}
Vtrim5 trim5 vss {b5*vdd}
Vtrim6 trim6 vss {b6*vdd}
Vcmp_en cmp_en vss {enable*vdd}
Vclk clk_open vss pulse(0 {vdd} 0 1n 1n 24n {period})
Rclk clk_open clk 50

* MIX-NODE CURRENTS
* probe sets the IF output's slope against the current. The ramp takes the IF
* output from centre - span up to centre + span and back, each way over
* cycles clock periods, from level (the output at no current) and that slope
* (ohms).
Iprobe xdut.xcore.mix_p xdut.xcore.mix_n dc {probe}
Iramp xdut.xcore.mix_p xdut.xcore.mix_n pwl(0 {drive*(centre-span-level)/ohms}
+ {cycles*period} {drive*(centre+span-level)/ohms} {2*cycles*period} {drive*(centre-span-level)/ohms})
