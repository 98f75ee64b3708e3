.subckt bgr_hold vdd vss out ready

* SENSING STRING
* XPD starts this string one VSG later than the reference string, and above that its current
* rises faster with the supply, so the sink mirrored from it (XGN) overtakes the reference
* string at the release level.
XRAL pa vss vdd vdd sg13_hv_pmos w=0.3u l=600u  ; about 10 nA at 3 V once released
XPD pd pd pa vdd sg13_hv_pmos w=0.3u l=100u  ; offset that sets the falling level
XRA sense vss pd vdd sg13_hv_pmos w=0.6u l=50u
XSD sense sense vss vss sg13_hv_nmos w=1u l=8u

* HOT LEAKAGE
* Leaks from sense only when hot, which lifts the level at the fast hot corner, where the
* smaller PMOS thresholds shrink the offset of XPD.
XLK sense vss vss vss sg13_hv_nmos w=8u l=0.45u

* REFERENCE STRING
XRBL pb vss vdd vdd sg13_hv_pmos w=0.3u l=650u
XRB det vss pb vdd sg13_hv_pmos w=0.6u l=100u  ; sets the release level with XPDF
XGN det sense vss vss sg13_hv_nmos w=12u l=8u

* FAST START
* The long devices take tens of us to form their channels at a few nA, and pull charge out of
* the nodes below them while they do. While the hold is on, switches bypass them and a second
* diode joins XPD, so both strings run about eight times faster and the release level is set
* here. Once released, the long devices cut the current and set the falling level.
XSA pa ready vdd vdd sg13_hv_pmos w=0.5u l=1u
XSB pb ready vdd vdd sg13_hv_pmos w=0.5u l=1u
XPDF pdf pdf pa vdd sg13_hv_pmos w=0.6u l=10u
XSF pdf ready pd vdd sg13_hv_pmos w=0.5u l=1u

* POWER-ON STATE
* Lifts det with the supply on a fast ramp, so the hold starts on and the strings start in
* their fast mode. On a 1 ms ramp it carries under 0.1 nA.
XCD det vdd cap_cmim w=6u l=6u  ; about 50 fF

* HYSTERESIS
XGH det sense hys vss sg13_hv_nmos w=1u l=16u
XGS hys ready vss vss sg13_hv_nmos w=0.5u l=1u

* OUTPUTS
XI1P ready det vdd vdd sg13_hv_pmos w=0.5u l=4u  ; long, so the slow edge of det costs little crowbar current
XI1N ready det vss vss sg13_hv_nmos w=0.5u l=4u
XI2P hold ready vdd vdd sg13_hv_pmos w=0.5u l=4u
XI2N hold ready vss vss sg13_hv_nmos w=0.5u l=4u

* HOLD SWITCH
* Sinks the second stage's pull-up, which XM11 of the amplifier limits to a few uA while the
* core is off, with out under 0.1 V, so the base stays below the npn turn-on.
XHOLD out hold vss vss sg13_hv_nmos w=2u l=1u

* WIRE LOADS
XCW_det det vss cparasitic c=5f
XCW_sense sense vss cparasitic c=5f
XCW_hold hold vss cparasitic c=10f  ; runs to the switch beside the amplifier
XCW_ready ready vss cparasitic c=10f
XCW_pa pa vss cparasitic c=5f
XCW_pb pb vss cparasitic c=5f

.ends bgr_hold
