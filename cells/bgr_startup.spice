.subckt bgr_startup vdd vss ld1 ld2 nbias

* SENSE
* The tap copies the Q1 load, because ld2 also carries the injected current and would switch the injector off by itself.
XMTAP sense ld1 vdd vdd sg13_hv_pmos w=8u l=16u ng=1  ; 1:1 copy of I1

* PULL-DOWN FROM THE BIAS
* Follows I2 and the injected current together, so the injector stays on while it pulls.
* After a fast supply fall it re-arms the injector for a moment, which shortens the recovery.
XMPD sense nbias vss vss sg13_hv_nmos w=1u l=8u ng=1  ; mirrors the 0.1 uA bias diode, a tenth of the tap

* ALWAYS-ON PULL-DOWN
* With the core off, the tap still copies what ld1 supplies to c1: the arrays'
* collector-substrate leakage when hot, and subthreshold current when cold. A pull-down
* that does not depend on the core beats it, so the zero-current state is no equilibrium.
* The reference is a long PMOS mirrored across, because a long NMOS with its gate on vdd
* pumps its channel charge into sense during a supply ramp and holds the injector off.
XMREF aon vss vdd vdd sg13_hv_pmos w=0.3u l=400u ng=1  ; above twice the hot leakage, well under the cold tap
XMRD aon aon vss vss sg13_hv_nmos w=1u l=8u ng=1
XMAO sense aon vss vss sg13_hv_nmos w=1u l=8u ng=1

* SENSE HOLD
* Holds sense low through the first part of the supply ramp, before the pull-downs have any strength.
XCS sense vss cap_cmim w=10u l=10u  ; 0.15 pF

* INVERTER
XMIP gate sense vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1  ; long channel limits crowbar current while sense passes mid-rail
XMIN gate sense vss vss sg13_hv_nmos w=0.5u l=4u ng=1

* INJECTOR
XMINJ ld2 gate vss vss sg13_hv_nmos w=0.3u l=20u ng=1  ; long channel holds the pull on ld2 to a few uA

.ends bgr_startup
