.subckt transformer pri_a pri_b sec_p ct sec_n
* PRIMARY
Lprimary pri_a primary_loss 1.2n
Rprimary primary_loss pri_b 2.309 ; Q 8 at 2.45 GHz

* SECONDARY HALVES
* Each half is 1.5 nH and the halves couple at 0.7, so the whole secondary is 5.1 nH
* against 1.2 nH and the current into the quad steps down by about two.
Lsecondary_p sec_p secondary_p_loss 1.5n
Rsecondary_p secondary_p_loss ct 2.886 ; Q 8 at 2.45 GHz
Lsecondary_n ct secondary_n_loss 1.5n
Rsecondary_n secondary_n_loss sec_n 2.886 ; Q 8 at 2.45 GHz

* COUPLING
Kprimary_p Lprimary Lsecondary_p 0.6
Kprimary_n Lprimary Lsecondary_n 0.6
Ksecondary Lsecondary_p Lsecondary_n 0.7
.ends transformer
