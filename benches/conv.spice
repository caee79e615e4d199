* conv: conversion gain, -50 dBm at 2.45 GHz to the differential IF at 5 MHz, trim at code 0
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice

* -50 dBm available from 50 ohm is 2 mV peak open circuit
.param rf_oc=2m
.csparam rf_oc={rf_oc}

* RF anywhere in the band, LO 5 MHz below it
.param rf_hz=2.45e9
.csparam lo_hz={rf_hz-5e6}

Vdd vdd_board 0 {vdd}
Xpackage rf_board lo_p_board lo_n_board vdd_board 0 rf_in lo_p lo_n vdd vss package
Xrf rf_board rf_source amplitude={rf_oc} frequency={rf_hz}
Xlo lo_p_board lo_n_board lo_source frequency={rf_hz-5e6}
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n vss vss vss vss vss vss vss vss vss cmp bias_ready vdd vss frontend

* The tone is read over one IF period after 200 ns, which holds 489 LO
* periods. A second period moved the gain by under 0.002 dB at the four
* corners (sign-off run of 2026-12-21), so the run stops after the first.

.control
* The LO that leaks back to the antenna is read at the board side of Lg.
save v(if_p) v(if_n) v(xrf.port)
tran 10p 400n 0 10p
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(if_p) v(if_n) v(xrf.port)
echo "rf_oc $&rf_oc" > conv.txt
echo "if_hz 5e6" >> conv.txt
echo "start 200e-9" >> conv.txt
echo "periods 1" >> conv.txt
echo "lo_hz $&lo_hz" >> conv.txt
.endc
.end
