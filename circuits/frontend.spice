.subckt frontend rf_in lo_p lo_n if_p if_n clk trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ cmp_en cmp bias_ready vdd vss wire=1

Xlna rf_in lna_out source ib_lna vdd vss lna
Xcoil source vss source_coil
Xxfmr lna_out vdd sec_p ct sec_n transformer
Xcore sec_p sec_n ct lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ cmp_en cmp clk ib_tail ib_if ib_dac ib_lo vdd vss core
Xbias ib_lna ib_tail ib_if ib_dac ib_lo bias_ready vdd vss bias

* WIRE LOADS
Cw_lna_out lna_out vss {wire*30f}
Cw_sec_p sec_p vss {wire*15f}
Cw_sec_n sec_n vss {wire*15f}
.ends frontend
