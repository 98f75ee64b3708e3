.subckt bgr_startup vdd vss ld1 ld2 nbias

* SENSE
* The tap copies the Q1 load, because ld2 also carries the injected current and would switch the injector off by itself.
XMTAP sense ld1 vdd vdd sg13_hv_pmos w=8u l=16u ng=1  ; 1:1 copy of I1, ten times the pull-down once the core runs

* PULL-DOWN
* A copy of the bias diode's current, which follows I2 and the injected current together, so
* the tap wins once the core runs and the injector stays on while it does not.
XMPD sense nbias vss vss sg13_hv_nmos w=1u l=8u ng=1  ; mirrors the 0.1 uA bias diode, a tenth of the tap

* SENSE HOLD
* Holds sense low through the supply ramp. Without it the tap's leakage lifts sense near 1.2 V,
* before the pull-down has any strength, and switches the injector off until the supply is high.
XCS sense vss cap_cmim w=10u l=10u  ; 0.15 pF

* INVERTER
XMIP gate sense vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1  ; long channel limits crowbar current while sense passes mid-rail
XMIN gate sense vss vss sg13_hv_nmos w=0.5u l=4u ng=1

* INJECTOR
XMINJ ld2 gate vss vss sg13_hv_nmos w=0.3u l=20u ng=1  ; long channel holds the pull on ld2 to a few uA

.ends bgr_startup
