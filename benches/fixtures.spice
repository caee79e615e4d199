* RF SOURCE
* 50 ohm behind the off-chip gate inductor, Q 30 at 2.45 GHz. open is the
* source's open-circuit node and port the board side of Lg. The source
* resistor is noiseless, because lna_noise adds its 290 K noise itself: a
* resistor's own temperature is not held apart from the corner's here.
.subckt rf_source pad amplitude=0 delay=0 lg=6.3n frequency=2.45e9
Vrf open 0 dc 0 ac 1 sin(0 {amplitude} {frequency} {delay})
Rsource open port 50 noisy=0
Lg port lg_loss {lg}
Rlg lg_loss pad {2*3.14159265*2.45e9*lg/30}
.ends rf_source

* LO SOURCE
* Differential, 0.503 V peak open circuit per side from 50 ohm (-2 dBm available).
.subckt lo_source lo_p lo_n amplitude=0.503 frequency=2.445e9
Vlo_p open_p 0 dc 0 sin(0 {amplitude} {frequency})
Vlo_n open_n 0 dc 0 sin(0 {-amplitude} {frequency})
Rlo_p open_p lo_p 50
Rlo_n open_n lo_n 50
.ends lo_source

* IF LOAD
.subckt if_load if_p if_n
Rload if_p if_n 10k
Cload if_p if_n 1p
.ends if_load
