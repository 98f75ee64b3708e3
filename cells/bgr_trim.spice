.subckt bgr_trim out base vss trim0 trim1 trim2 trim3 trim4

* Every resistor is the same 1u x 22.5u rhigh unit (33.4 kohm at 27 C, tt), so
* the ratios cancel the process shift and the +1 sigma mismatch mean of the kit.
* A wider unit matches better but adds rhigh capacitance that Cff must cover.

* LADDER
* Segments in order from the tap up: MSB lowest, LSB next to out. The switches
* that turn on at a carry then sit high on the ladder with the most gate drive.
XRA0_0 base ra0_1 vss rhigh w=1u l=22.5u
XRA0_1 ra0_1 ra0_2 vss rhigh w=1u l=22.5u
XRA0_2 ra0_2 ra0_3 vss rhigh w=1u l=22.5u
XRA0_3 ra0_3 ra0_4 vss rhigh w=1u l=22.5u
XRA0_4 ra0_4 seg16 vss rhigh w=1u l=22.5u  ; Ra0 = 5 units puts code 16 at 1.200 V
XS16_0 seg16 s16_8 vss bgr_trim_string8
XS16_1 s16_8 seg8 vss bgr_trim_string8
XS8 seg8 seg4 vss bgr_trim_string8
XS4_0 seg4 s4_1 vss rhigh w=1u l=22.5u
XS4_1 s4_1 s4_2 vss rhigh w=1u l=22.5u
XS4_2 s4_2 s4_3 vss rhigh w=1u l=22.5u
XS4_3 s4_3 seg2 vss rhigh w=1u l=22.5u
XS2_0 seg2 s2_1 vss rhigh w=1u l=22.5u
XS2_1 s2_1 seg1 vss rhigh w=1u l=22.5u
XS1_0 seg1 out vss rhigh w=1u l=22.5u

* SWITCHES
* Source and n-well on the upper end of each segment, so the on-resistance sees
* no body effect and does not follow vdd. W/L 40/0.45 keeps Ron under 650 ohm
* at 1.06 V of gate drive (ss), against a unit of 19.9 kohm (bcs, 125 C).
XMS16 seg16 trim4 seg8 seg8 sg13_hv_pmos w=40u l=0.45u ng=8
XMS8 seg8 trim3 seg4 seg4 sg13_hv_pmos w=40u l=0.45u ng=8
XMS4 seg4 trim2 seg2 seg2 sg13_hv_pmos w=40u l=0.45u ng=8
XMS2 seg2 trim1 seg1 seg1 sg13_hv_pmos w=40u l=0.45u ng=8
XMS1 seg1 trim0 out out sg13_hv_pmos w=40u l=0.45u ng=8

* BOTTOM RESISTOR
* Rb = 123 units, 4.1 Mohm, 0.25 uA at 1.022 V.
XRB_0 base rb_8 vss bgr_trim_string8
XRB_1 rb_8 rb_16 vss bgr_trim_string8
XRB_2 rb_16 rb_24 vss bgr_trim_string8
XRB_3 rb_24 rb_32 vss bgr_trim_string8
XRB_4 rb_32 rb_40 vss bgr_trim_string8
XRB_5 rb_40 rb_48 vss bgr_trim_string8
XRB_6 rb_48 rb_56 vss bgr_trim_string8
XRB_7 rb_56 rb_64 vss bgr_trim_string8
XRB_8 rb_64 rb_72 vss bgr_trim_string8
XRB_9 rb_72 rb_80 vss bgr_trim_string8
XRB_10 rb_80 rb_88 vss bgr_trim_string8
XRB_11 rb_88 rb_96 vss bgr_trim_string8
XRB_12 rb_96 rb_104 vss bgr_trim_string8
XRB_13 rb_104 rb_112 vss bgr_trim_string8
XRB_14 rb_112 rb_120 vss bgr_trim_string8
XRB_15 rb_120 rb_121 vss rhigh w=1u l=22.5u
XRB_16 rb_121 rb_122 vss rhigh w=1u l=22.5u
XRB_17 rb_122 vss vss rhigh w=1u l=22.5u

* FEED-FORWARD CAPACITOR
* 3.5 pF puts Ra Cff at code 16 on Rb Cbase, with 0.6 pF of core and wiring on
* the tap. Bottom plate on out, so its plate parasitic does not load the tap.
XCFF base out cap_cmim w=48u l=48u

* WIRE LOADS
XCW_base base vss cparasitic c=30f  ; divider to the core array
* Ladder taps run out to the switch row.
XCW_seg16 seg16 vss cparasitic c=20f
XCW_seg8 seg8 vss cparasitic c=20f
XCW_seg4 seg4 vss cparasitic c=20f
XCW_seg2 seg2 vss cparasitic c=20f
XCW_seg1 seg1 vss cparasitic c=20f

.ends bgr_trim

* UNIT STRING
.subckt bgr_trim_string8 top bottom vss
XR0 top r1 vss rhigh w=1u l=22.5u
XR1 r1 r2 vss rhigh w=1u l=22.5u
XR2 r2 r3 vss rhigh w=1u l=22.5u
XR3 r3 r4 vss rhigh w=1u l=22.5u
XR4 r4 r5 vss rhigh w=1u l=22.5u
XR5 r5 r6 vss rhigh w=1u l=22.5u
XR6 r6 r7 vss rhigh w=1u l=22.5u
XR7 r7 bottom vss rhigh w=1u l=22.5u
.ends bgr_trim_string8
