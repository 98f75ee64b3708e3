.subckt bgr_startup vdd vss ld1 ld2

* SENSE
* The tap copies the Q1 load, because ld2 also carries the injected current and would switch the injector off by itself.
XMTAP sense ld1 vdd vdd sg13_hv_pmos w=8u l=16u ng=1  ; 1:1 copy of I1, over 3x the pull-down at every corner

* WEAK PULL-DOWN
* Eight long devices in series, gates on vdd: about 50 nA at typical and 110 nA at ff, 3.6 V, -40 C.
XMPD1 sense vdd pd1 vss sg13_hv_nmos w=0.3u l=200u ng=1
XMPD2 pd1 vdd pd2 vss sg13_hv_nmos w=0.3u l=200u ng=1
XMPD3 pd2 vdd pd3 vss sg13_hv_nmos w=0.3u l=200u ng=1
XMPD4 pd3 vdd pd4 vss sg13_hv_nmos w=0.3u l=200u ng=1
XMPD5 pd4 vdd pd5 vss sg13_hv_nmos w=0.3u l=200u ng=1
XMPD6 pd5 vdd pd6 vss sg13_hv_nmos w=0.3u l=200u ng=1
XMPD7 pd6 vdd pd7 vss sg13_hv_nmos w=0.3u l=200u ng=1
XMPD8 pd7 vdd vss vss sg13_hv_nmos w=0.3u l=200u ng=1

* INVERTER
XMIP gate sense vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1  ; long channel limits crowbar current while sense passes mid-rail
XMIN gate sense vss vss sg13_hv_nmos w=0.5u l=4u ng=1

* INJECTOR
XMINJ ld2 gate vss vss sg13_hv_nmos w=0.3u l=20u ng=1  ; long channel holds the pull on ld2 to a few uA

.ends bgr_startup
