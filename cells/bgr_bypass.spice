.subckt bgr_bypass vdd vss ready nbias mid vref

* TIMER RESET
* ready low holds the timer at vdd, so the bypass closes again on a brown-out that the hold
* reports.
XMRST timer ready vdd vdd sg13_hv_pmos w=1u l=1u ng=1  ; overpowers the sink while the injector lifts nbias

* TIMER
* Three unit fingers of the bias diode in series sink a third of its current, so the delay
* follows the core current and with it the R1 time constant that it must outlast.
* Most of the timer capacitance returns to vdd, so the timer rises with the supply ramp and the
* bypass is closed at power-on even where ready is not yet defined. Below about 1.5 V the
* hold's ready follows vdd for microseconds at a time and cannot reset the timer alone.
XMT1 timer nbias t1 vss sg13_hv_nmos w=1u l=8u ng=1
XMT2 t1 nbias t2 vss sg13_hv_nmos w=1u l=8u ng=1
XMT3 t2 nbias vss vss sg13_hv_nmos w=1u l=8u ng=1
XCTU timer vdd cap_cmim w=34u l=34u  ; 1.7 pF
XCTD timer vss cap_cmim w=19u l=19u  ; 0.55 pF, keeps a quarter of a supply step off the timer

* TRIP AND LATCH
* A low trip point, near one NMOS threshold, leaves most of the timer's swing to the delay.
* The keeper takes the timer to vss once it trips, which ends the timer current, and holds it
* there against the coupling of a supply step through the timer capacitor. It acts only while
* ready is high, so the reset never has to fight it.
XMIN done timer vss vss sg13_hv_nmos w=2u l=1u ng=1
XMIP done timer vdd vdd sg13_hv_pmos w=0.3u l=30u ng=1  ; weak, for the low trip and a small crowbar current while the timer runs
* The keeper is long so that it takes the timer's 2.3 pF down in about 0.2 us. At 1u/1u it did so in
* nanoseconds, the edge reached vdd through the timer capacitor, and the solver stopped at that edge
* on some mismatch seeds.
XMKEEP timer done keep vss sg13_hv_nmos w=1u l=10u ng=1  ; still holds the timer through a 1.2 V supply step in 1 us
XMKEN keep ready vss vss sg13_hv_nmos w=1u l=1u ng=1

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
