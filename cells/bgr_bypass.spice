.subckt bgr_bypass vdd vss ready nbias mid vref

* TIMER RESET
* ready low holds the timer at vdd, so the bypass closes on power-on and on every brown-out.
XMRST timer ready vdd vdd sg13_hv_pmos w=1u l=1u ng=1  ; overpowers the sink while the injector lifts nbias

* TIMER
* Three unit fingers of the bias diode in series sink a third of its current, so the delay
* follows the core current and with it the R1 time constant that it must outlast.
XMT1 timer nbias t1 vss sg13_hv_nmos w=1u l=8u ng=1
XMT2 t1 nbias t2 vss sg13_hv_nmos w=1u l=8u ng=1
XMT3 t2 nbias vss vss sg13_hv_nmos w=1u l=8u ng=1
XCT timer vss cap_cmim w=45u l=45u  ; 3 pF

* TRIP AND LATCH
* A low trip point, near one NMOS threshold, keeps the delay from depending on the final supply.
* The keeper takes the timer to vss once it trips, which ends the timer current and holds the
* bypass open against leakage. It acts only while ready is high, because on the supply ramp
* the trip output rises with vdd before the reset can lift the timer.
XMIN done timer vss vss sg13_hv_nmos w=2u l=1u ng=1
XMIP done timer vdd vdd sg13_hv_pmos w=0.3u l=80u ng=1  ; weak, for the low trip and a small crowbar current while the timer runs
XMKEEP timer done keep vss sg13_hv_nmos w=0.3u l=4u ng=1
XMKEN keep ready vss vss sg13_hv_nmos w=0.3u l=4u ng=1

* SWITCH DRIVE
XMDN close done vss vss sg13_hv_nmos w=0.3u l=4u ng=1
XMDP close done vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1

* SWITCH
* Across R2 only. Its junctions leak to vss, and that current reaches the pin through R1 and R2.
XMSW mid close vref vss sg13_hv_nmos w=1u l=0.45u ng=1

* WIRE LOADS
XCW_timer timer vss cparasitic c=5f
XCW_close close vss cparasitic c=10f  ; gate line to the switch beside the filter

.ends bgr_bypass
