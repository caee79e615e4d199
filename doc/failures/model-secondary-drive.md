# Model above the chain once the primary was loaded

After the LNA was retuned behind the package, with a 140 ohm resistor across
the primary, the model bench put the model's gain 0.84 dB above the chain at
tt, 0.97 dB at ff_cold and 1.32 dB at ss_hot, against the specification's
1 dB (model of 2026-12-21, schematic LNA and core). Its quad stage drove the
core alone with an ideal RF current between sec_p and sec_n and fed the tail
through a 1 uH choke in place of the secondary, so at the IF the switches
saw a choke where the chain has the secondary's few ohms. The mix nodes'
load at 5 MHz read 1595 ohm at ss_hot where the chain's quad sees 1331 ohm.

Fix: the quad stage holds the transformer, with the LNA in place and its
input silent, and an ideal RF current beside the LNA's output stands for the
current that its transconductance delivers. The commutation factor stands on
the held transfer's share of the primary current that this drive sets up.
The model then lies 0.29 to 0.33 dB below the chain at the four locked
corners (same runs, same netlists).
