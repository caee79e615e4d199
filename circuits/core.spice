.subckt core sec_p sec_n ct lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ cmp_en cmp clk ib_tail ib_if ib_dac ib_lo vdd vss

* MIXER
Xquad sec_p sec_n lo_p lo_n mix_p mix_n ib_lo vdd vss quad
Xtail ct ib_tail vdd vss tail
Xtrim mix_p mix_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp_en ib_dac vdd vss trimdac

* IF PATH
Xifamp mix_p mix_n if_p if_n ib_if vdd vss ifamp
Xcmp if_p if_n clk cmp_en cmp vdd vss comparator

* LO INPUT SHUNT
* The switches' gate charge rang the LO bondwire against C_LO in series with
* the gate near 17 GHz, damped only by the 50 ohm source. A shunt at each pin
* holds it and leaves the chain's gain where it was.
XCshunt_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 ; 0.2 pF, top plate on the pin
XCshunt_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1

* KICKBACK CAPACITORS
* The comparator's input pair pulls a common-mode charge from the IF outputs at
* every decision. Where the two outputs see unequal loads that charge turns into
* a differential error of the order of a quarter step, unless it lands in these.
XCkick_p if_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 ; 1.8 pF
XCkick_n if_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
.ends core
