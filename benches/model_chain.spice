* model_chain: the receive chain as in conv, trim at code 0, at the open-circuit amplitude rf_oc
.param rf_oc=2m

Vdd vdd 0 {vdd}
Xrf rf_in rf_source amplitude={rf_oc}
Xlo lo_p lo_n lo_source
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n 0 0 0 0 0 0 0 0 0 cmp bias_ready vdd 0 frontend
