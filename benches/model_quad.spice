* model_quad: the transformer and core with the LO running, the primary driven by an RF current
* promixcal.model_bench adds the IF current into the mix nodes, which sit inside the core.

* STEPS
* drive sets the peak RF current into the primary's node, lo the LO's
* open-circuit amplitude, and inject a 5 MHz current into the mix nodes.
.param drive=0 lo=0.503 inject=0

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xlo lo_p_board lo_n_board lo_source amplitude={lo}
Xload if_p if_n if_load

Xcore sec_p sec_n ct lo_p lo_n if_p if_n vss vss vss vss vss vss vss vss cmp vss ib_tail ib_if ib_dac ib_lo vdd vss core
Xbias ib_lna ib_tail ib_if ib_dac ib_lo bias_ready vdd vss bias

* LNA AS PRIMARY LOAD
* Its input sits on a silent source, so its output loads the primary as in the
* frontend and carries no signal of its own.
Xrf rf_board rf_source amplitude=0
Xlna rf_in lna_out source ib_lna vdd vss lna
Xcoil source vss source_coil
Vprimary lna_out primary 0
Xxfmr primary vdd sec_p ct sec_n transformer

* RF DRIVE
* An ideal current beside the LNA's own output stands for the current that its
* transconductance delivers, so the secondary drives the switches through its
* own impedance as they change over.
Irf vdd lna_out dc 0 sin(0 {drive} 2.45e9)

* WIRE LOADS
* as in the frontend
Cw_lna_out lna_out vss 30f
Cw_sec_p sec_p vss 15f
Cw_sec_n sec_n vss 15f
