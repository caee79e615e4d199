* model_quad: the core alone, its quad driven by a differential RF current, LO running
* promixcal.model_bench adds the IF current into the mix nodes, which sit inside the core.

* STEPS
* drive sets the peak RF current into sec_p and out of sec_n, lo the LO's
* open-circuit amplitude, and inject a 5 MHz current into the mix nodes.
.param drive=0 lo=0.503 inject=0

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xlo lo_p_board lo_n_board lo_source amplitude={lo}
Xload if_p if_n if_load

Xcore sec_p sec_n ct lo_p lo_n if_p if_n vss vss vss vss vss vss vss vss cmp vss ib_tail ib_if ib_dac ib_lo vdd vss core
Xbias ib_lna ib_tail ib_if ib_dac ib_lo bias_ready vdd vss bias

* LNA AS BIAS LOAD
* Its output sits on vdd and its input on a silent source, so it loads the bias
* exactly as in the frontend and carries no signal.
Xrf rf_board rf_source amplitude=0
Xlna rf_in vdd source ib_lna vdd vss lna
Xcoil source vss source_coil

* RF DRIVE
Irf sec_n sec_p dc 0 sin(0 {drive} 2.45e9)

* FEED CHOKE
* The tail's current reaches the switches through two 1 uH halves, open to the
* differential RF, so the quad alone carries the drive. The halves couple at
* 0.99955, which leaves each side the secondary's own common-mode inductance of
* 0.45 nH to ct, because the sources' swing at twice the LO depends on it.
Lchoke_p sec_p choke_p 1u
Rchoke_p choke_p ct 2.886
Lchoke_n ct choke_n 1u
Rchoke_n choke_n sec_n 2.886
Kchoke Lchoke_p Lchoke_n 0.99955
