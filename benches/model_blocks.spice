* model_blocks: the frontend's blocks with current probes, for the model's stage figures
* The hierarchy and wire loads of the frontend, with zero-volt sources in the
* primary and in both legs of the secondary. promixcal.model_bench adds the gate
* hold and the mix-node sources, which name nodes inside the core.

* STEPS
* rf and lo set the open-circuit amplitudes, hold the differential gate voltage
* about vlo while holding is 1, and span and sweep a slow triangle of current
* into the mix nodes.
.param rf=0 lo=0.503 hold=0 holding=0 span=0 sweep=200n settle=20n

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source amplitude={rf}
Xlo lo_p_board lo_n_board lo_source amplitude={lo}
Xload if_p if_n if_load

Xlna rf_in lna_out source ib_lna vdd vss lna
Xcoil source vss source_coil
Vprimary lna_out primary 0
Xxfmr primary vdd sec_p ct sec_n transformer
Vsecondary_p sec_p quad_p 0
Vsecondary_n sec_n quad_n 0
Xcore quad_p quad_n ct lo_p lo_n if_p if_n vss vss vss vss vss vss vss vss cmp vss ib_tail ib_if ib_dac ib_lo vdd vss core
Xbias ib_lna ib_tail ib_if ib_dac ib_lo bias_ready vdd vss bias

* WIRE LOADS
* as in the frontend
Cw_lna_out lna_out vss 30f
Cw_sec_p sec_p vss 15f
Cw_sec_n sec_n vss 15f
