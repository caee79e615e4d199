* compression: conversion gain at -50 dBm and at -30 dBm, trim at code 0
.include $ROOT/benches/fixtures.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/frontend.spice

* -50 dBm available from 50 ohm is 2 mV peak open circuit
.param rf_oc=2m
.csparam rf_oc={rf_oc}

Vdd vdd 0 {vdd}
Xrf rf_in rf_source amplitude={rf_oc}
Xlo lo_p lo_n lo_source
Xload if_p if_n if_load
Xdut rf_in lo_p lo_n if_p if_n 0 0 0 0 0 0 0 0 0 cmp bias_ready vdd 0 frontend

.control
save v(if_p) v(if_n)
tran 10p 600n 0 10p
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(if_p) v(if_n)
echo "rf_oc $&rf_oc" > conv.txt
echo "if_hz 5e6" >> conv.txt
echo "start 200e-9" >> conv.txt
echo "periods 2" >> conv.txt
* second run at -30 dBm for the compression
alterparam rf_oc=20m
reset
tran 10p 600n 0 10p
wrdata conv_loud.dat v(if_p) v(if_n)
echo "rf_oc_loud 20e-3" >> conv.txt
.endc
.end
