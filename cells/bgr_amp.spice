.subckt bgr_amp vdd vss inp inn out nbias ncas

* INPUT PAIR
* Weak inversion. The area keeps the offset sigma under a millivolt and the gate load on
* the core load nodes near 0.4 pF.
XM1 a1 inp tail vss sg13_hv_nmos w=24u l=10u ng=1
XM2 a2 inn tail vss sg13_hv_nmos w=24u l=10u ng=1

* CASCODES
XM3 x1 ncas a1 vss sg13_hv_nmos w=8u l=1u ng=1
XM4 x2 ncas a2 vss sg13_hv_nmos w=8u l=1u ng=1

* CASCODE GATE
* ncas sits one VGS of XM5 above the tail. The long XM5 needs about 0.2 V more than
* the cascodes, and that is the VDS left to the pair at every supply.
XM5 ncas ncas tail vss sg13_hv_nmos w=0.5u l=16u ng=1  ; 0.05 uA from bgr_bias, returns through the tail

* MIRROR LOAD
XM6 x2 x2 vdd vdd sg13_hv_pmos w=1.5u l=16u ng=1  ; long for offset, no denser than the core load
XM7 x1 x2 vdd vdd sg13_hv_pmos w=1.5u l=16u ng=1

* SECOND STAGE
XM8 out x1 lim vdd sg13_hv_pmos w=4u l=2u ng=1
XM9 out nbias vss vss sg13_hv_nmos w=3u l=8u ng=3  ; 0.3 uA, with the divider still pulling out down

* PULL-UP LIMIT
* XM11 passes at most six times the ld2 current, so while the core is off or still starting
* the second stage cannot lift out faster than the core follows. Without it x1 lags a fast
* supply edge, XM8 turns fully on and out follows vdd. In regulation it sits in triode.
* Six times, because at two times the limit fell below the divider current during the
* start at slow_cold and the core slid back. Its gate area also serves as the lead
* capacitance on ld2, which lets part of the core's common-mode current through as a
* differential signal above the ld2 pole.
XM11 lim inn vdd vdd sg13_hv_pmos w=48u l=16u ng=1

* TAIL
XM10 tail nbias vss vss sg13_hv_nmos w=4.5u l=8u ng=4  ; 0.4 uA for the pair, 0.05 uA for XM5

* COMPENSATION
* Cascode Miller capacitor into the source of XM3. Sized with XM11 in place, whose gate on
* ld2 is a second path to out that moves the crossover up when hot.
XCC out a1 cap_cmim w=28u l=28u  ; 1.2 pF

* COMMON-MODE BALANCE
* a1 follows the input common mode, and with it vdd, while out stays still, so a supply
* ripple drives a current through XCC into one side of the first stage. XCB takes the
* same current from the mirror side, and the two cancel at x1. The series resistor hides
* XCB from a2 above about 130 kHz, so the mirror path gains no pole near the crossover.
XRB0 a2 rb1 vss rhigh w=1u l=100u
XRB1 rb1 rb2 vss rhigh w=1u l=100u
XRB2 rb2 rb3 vss rhigh w=1u l=100u
XRB3 rb3 rb4 vss rhigh w=1u l=100u
XRB4 rb4 rb5 vss rhigh w=1u l=100u
XRB5 rb5 rb6 vss rhigh w=1u l=100u
XRB6 rb6 bal vss rhigh w=1u l=100u  ; 1.04 Mohm, several times 1/gm of XM4 at every corner
XCB bal vss cap_cmim w=28u l=28u  ; equal to XCC

* WIRE LOADS
XCW_tail tail vss cparasitic c=15f
XCW_a1 a1 vss cparasitic c=10f
XCW_a2 a2 vss cparasitic c=10f
XCW_bal bal vss cparasitic c=5f
XCW_x1 x1 vss cparasitic c=10f
XCW_x2 x2 vss cparasitic c=10f
XCW_lim lim vss cparasitic c=5f

.ends bgr_amp
