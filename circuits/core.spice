.subckt core sec_p sec_n ct lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ cmp_en cmp clk ib_tail ib_if ib_dac ib_lo vdd vss

* MIXER
Xquad sec_p sec_n lo_p lo_n mix_p mix_n ib_lo vdd vss quad
Xtail ct ib_tail vdd vss tail
Xtrim mix_p mix_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp_en ib_dac vdd vss trimdac

* IF PATH
Xifamp mix_p mix_n if_p if_n ib_if vdd vss ifamp
Xcmp if_p if_n clk cmp_en cmp vdd vss comparator
.ends core
