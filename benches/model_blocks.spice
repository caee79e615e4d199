* model_blocks: the frontend's blocks with current probes, for the model's stage figures
* The hierarchy and wire loads of the frontend, with zero-volt sources in the
* primary and in both legs of the secondary. promixcal.model_bench adds the gate
* hold and the mix-node sources, which name nodes inside the core.

* STEPS
* rf and lo set the open-circuit amplitudes, hold the differential gate voltage
* about vlo while holding is 1, and span and sweep a slow triangle of current
* into the mix nodes.
.param rf=0 lo=0.503 hold=0 holding=0 span=0 sweep=200n settle=20n

Vdd vdd 0 {vdd}
Xrf rf_in rf_source amplitude={rf}
Xlo lo_p lo_n lo_source amplitude={lo}
Xload if_p if_n if_load

Xlna rf_in lna_out ib_lna vdd 0 lna
Vprimary lna_out primary 0
Xxfmr primary vdd sec_p ct sec_n transformer
Vsecondary_p sec_p quad_p 0
Vsecondary_n sec_n quad_n 0
Xcore quad_p quad_n ct lo_p lo_n if_p if_n 0 0 0 0 0 0 0 0 cmp 0 ib_tail ib_if ib_dac ib_lo vdd 0 core
Xbias ib_lna ib_tail ib_if ib_dac ib_lo bias_ready vdd 0 bias

* WIRE LOADS
* as in the frontend
Cw_lna_out lna_out 0 30f
Cw_sec_p sec_p 0 15f
Cw_sec_n sec_n 0 15f
