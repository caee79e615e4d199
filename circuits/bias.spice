.subckt bias ib_lna ib_tail ib_if ib_dac ib_lo bias_ready vdd vss wire=1

* REFERENCE CORE
* The pair runs in weak inversion, so the core current is about U_T ln(8) over R_b and tracks
* absolute temperature over res_high_po. Both pairs are cascoded to hold line sensitivity near 0.3 %/V.
* Each branch is four 2.5 uA units, because the mirror devices' mismatch moves every output at once.
XMP1 core_left pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit 2.5 uA, W/L 8 keeps Vsg low for full current from 1.3 V
XMP2 core_right pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 ngate pcas core_left vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 pgate pcas core_right vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 left_foot ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=32 mult=32 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; W/L 80 a unit holds the pair in weak inversion
XMN2 right_foot ngate rsrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=256 mult=256 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; K = 8
XMNC1 ngate ncas left_foot vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 pgate ncas right_foot vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; keeps the K device off the supply
XRB rsrc vss vss sky130_fd_pr__res_high_po w=1 l=19.2 ; R_b 6.7 kohm sets 10 uA at 27 C

* CASCODE BIAS
XMB1 pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leaves 0.2 to 0.3 V across every mirror device
XMB3 ncas_source pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3C ncas pcas ncas_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ncas near 0.85 V

* START-UP
* With no core current, sense rises and pulls pgate and pcas low. Once ngate is up, MS2 holds sense
* near vss and MS1 is nearly off, so the branch draws almost nothing.
XCS vdd sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1 ; lifts sense during a fast ramp
XMS1 sense ngate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; 0.2 uA or less once ngate is up
XMS2 sense ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3 pgate sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the filtered output line keeps its pull off the copies
XMS4 pcas sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT MIRRORS
* The copies hang on a filtered gate line. The start-up branch drags the core's pgate low
* for a moment, and without the filter every output overshoots until the slow core refills
* the copies' gate charge.
XRline pgate pgate_line vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 20 kohm
XMO1 lna_source pgate_line vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=134 mult=134 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 335 uA, M1 then runs near 4.5 mA
XMO1C ib_lna pcas lna_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=134 mult=134 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2 tail_source pgate_line vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
XMO2C ib_tail pcas tail_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3 if_source pgate_line vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 20 uA
XMO3C ib_if pcas if_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4 dac_source pgate_line vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 7.5 uA
XMO4C ib_dac pcas dac_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO5 lo_source pgate_line vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
XMO5C ib_lo pcas lo_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SUPPLY DETECTOR
* The trip is (Vgs of MD4 plus the PTAT drop of MD1 across R1 || R2) over the divider ratio.
* The PTAT drop cancels the temperature slope of Vgs, so the rising trip stays within 1.45 to 1.49 V.
XR1 vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=156
XR2 tap vss vss sky130_fd_pr__res_high_po w=0.35 l=212
XMD1 tap ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2.5 uA PTAT pull on the tap
XMD2 tap ngate hysteresis vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; about 50 mV of hysteresis
XMD3 hysteresis ready_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 supply_low tap vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD5 supply_low pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CORE HEALTH
* While vdd is too low for the PMOS mirrors, the core drags pgate to within 0.1 V of vss and every
* copy is short. MH2 turns on there and holds off bias_ready until pgate has lifted clear of vss.
XMH1 healthy pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; weak pull-up, 1/64 of a unit
XMH2 healthy ngate pgate vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; copy of MN1, flips as pgate passes 0.05 to 0.1 V
XMH3 starved healthy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH4 starved healthy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC LINE CHECK
* The trim DAC's gates put about 9 pF on ib_dac, which 7.5 uA alone charges in about 1 us, and a
* search on a weak DAC keeps the wrong code. MK1 is 8/7 of the DAC's bias diode against a copy of
* ib_dac, so dac_short falls once the DAC current is within 1/8 of its settled value. Until then
* MQ1-MQ3 add four units to the line and delay is held low, and the ready delay that follows lets
* the line and the copies' gate line settle.
XMK1 dac_short ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 check_source pgate_line vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as MO4
XMK3 dac_short pcas check_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK4 dac_ok dac_short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK5 dac_ok dac_short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ1 kick_source pgate_line vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
XMQ2 kick_drain pcas kick_source vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQ3 ib_dac dac_ok kick_drain vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* READY DELAY
* delay charges only while the core runs at full current, the supply is above the trip and the DAC
* line is charged. It then takes about 1 us to reach the buffer threshold. The health and supply
* checks lag sense by up to 1 us while a slow ramp brings the core up, so a shorter delay can
* release bias_ready near 1.15 V.
XMR1 delay pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 delay supply_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 delay sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 delay starved vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 delay dac_short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR delay vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1

* OUTPUT BUFFER
* Both inverters are skewed so that bias_ready stays near vss while the supply is too low to bias them.
XMI1 ready_n delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2 ready_n delay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3 bias_ready ready_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 bias_ready ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
Cw_ib_lna ib_lna vss {150f*wire}
Cw_ib_tail ib_tail vss {80f*wire}
Cw_ib_if ib_if vss {80f*wire}
Cw_ib_dac ib_dac vss {80f*wire}
Cw_ib_lo ib_lo vss {80f*wire}
Cw_pgate pgate vss {30f*wire}
Cw_pcas pcas vss {30f*wire}
Cw_bias_ready bias_ready vss {50f*wire}

.ends
