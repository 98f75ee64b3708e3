.subckt bgr_hold vdd vss out ready

* SENSING STRING
* XPD starts this string one VSG later than the reference string, and above that its current
* rises faster with the supply, so the sink mirrored from it (XGN) overtakes the reference
* string at the release level.
XRAL pa vss vdd vdd sg13_hv_pmos w=0.3u l=600u  ; long, so the released hold draws little
XPD pd pd pa vdd sg13_hv_pmos w=0.3u l=100u  ; offset of the released string, sets the falling level
XRA sense vss pd vdd sg13_hv_pmos w=0.6u l=50u  ; short, so it barely moves the released string
XSD sense sense vss vss sg13_hv_nmos w=1u l=8u  ; area for matching with XGN, the largest term in the level's spread

* HOT LEAKAGE
* Leaks from sense only when hot, which lifts the level at the fast hot corner, where the
* smaller PMOS thresholds shrink the offset of XPD.
XLK sense vss vss vss sg13_hv_nmos w=8u l=0.45u  ; short and wide, so its leakage rises steeply with temperature

* REFERENCE STRING
XRBL pb vss vdd vdd sg13_hv_pmos w=0.3u l=650u  ; with XRB, against XRAL, sets the hysteresis
XRB det vss pb vdd sg13_hv_pmos w=0.6u l=100u  ; sets the release level with XPDF
XGN det sense vss vss sg13_hv_nmos w=12u l=8u  ; twelve times XSD

* FAST START
* The long devices take tens of us to form their channels at a few nA, and pull charge out of
* the nodes below them while they do. While the hold is on, switches bypass them and a wide
* diode joins XPD, so both strings run many times faster and set the release level. Once
* released, the long devices cut the current and set the falling level.
XSA pa ready vdd vdd sg13_hv_pmos w=0.5u l=1u
XSB pb ready vdd vdd sg13_hv_pmos w=0.5u l=1u
XPDF pdf pdf pa vdd sg13_hv_pmos w=0.6u l=10u  ; sets the release level with XRB
XSF pdf ready pd vdd sg13_hv_pmos w=0.5u l=1u

* POWER-ON STATE
* Lifts det with the supply on a fast ramp, so the hold starts on and the strings start in
* their fast mode. On a 1 ms ramp it carries under 0.1 nA.
XCD det vdd cap_cmim w=6u l=6u  ; about 50 fF

* HYSTERESIS
XGH det sense hys vss sg13_hv_nmos w=1u l=16u  ; a few percent of XGN, holds the release against the switch transients
XGS hys ready vss vss sg13_hv_nmos w=0.5u l=1u

* OUTPUTS
* The release at -40 C can chatter for about 1 us while the long devices form their channels,
* and ready then turns back from about 1.3 V. XI2 switches well above that, so such a glitch
* never releases out and the core does not start and collapse again.
XI1P ready det vdd vdd sg13_hv_pmos w=0.5u l=4u  ; long, so the slow edge of det costs little crowbar current
XI1N ready det vss vss sg13_hv_nmos w=0.5u l=4u
XI2P hold ready vdd vdd sg13_hv_pmos w=0.5u l=4u
XI2N hold ready vss vss sg13_hv_nmos w=0.3u l=100u  ; weak, so out is released only once ready is near vdd

* HOLD SWITCH
XHOLD out hold vss vss sg13_hv_nmos w=2u l=1u  ; keeps out within tens of mV of vss against the limited second stage

* WIRE LOADS
XCW_det det vss cparasitic c=5f
XCW_sense sense vss cparasitic c=5f
XCW_hold hold vss cparasitic c=10f  ; runs to the switch beside the amplifier
XCW_ready ready vss cparasitic c=10f
XCW_pa pa vss cparasitic c=5f
XCW_pb pb vss cparasitic c=5f

.ends bgr_hold
