* model_chain: the receive chain as in conv, trim at code 0, at the open-circuit amplitude rf_oc
.param rf_oc=2m

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source amplitude={rf_oc}
Xlo lo_p_board lo_n_board lo_source
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n vss vss vss vss vss vss vss vss vss cmp bias_ready vdd vss frontend
