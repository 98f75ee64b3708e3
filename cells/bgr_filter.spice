.subckt bgr_filter out mid vref vss

* Two RC sections between the amplifier and the pin. The pin carries no DC current, because
* it drives MOS gates only, so the filter adds no error. bgr_bypass shorts R2 while the
* reference powers up, and the pin then settles through R1 with C1, C2 and the route together,
* R1 is therefore small, and the second section carries the longer time constant.

* FIRST SECTION
XR1_0 out mid vss bgr_filter_string7
XR1_1 out mid vss bgr_filter_string7  ; 0.52 Mohm
XC1_0 mid vss cap_cmim w=40u l=40u
XC1_1 mid vss cap_cmim w=40u l=40u
XC1_2 mid vss cap_cmim w=40u l=40u
XC1_3 mid vss cap_cmim w=40u l=40u
XC1_4 mid vss cap_cmim w=40u l=40u  ; 12 pF, 6.2 us with R1

* SECOND SECTION
XR2_0 mid r2_7 vss bgr_filter_string7
XR2_1 r2_7 r2_14 vss bgr_filter_string7
XR2_2 r2_14 r2_21 vss bgr_filter_string7
XR2_3 r2_21 r2_28 vss bgr_filter_string7
XR2_4 r2_28 r2_35 vss bgr_filter_string7
XR2_5 r2_35 vref vss bgr_filter_string7  ; 6.21 Mohm
XC2_0 vref vss cap_cmim w=40u l=40u
XC2_1 vref vss cap_cmim w=40u l=40u  ; 4.8 pF, 30 us with R2

* WIRE LOADS
XCW_out out vss cparasitic c=20f  ; amplifier output to the divider and the filter

.ends bgr_filter

* UNIT STRING
.subckt bgr_filter_string7 top bottom vss
XR0 top r1 vss rhigh w=1u l=100u
XR1 r1 r2 vss rhigh w=1u l=100u
XR2 r2 r3 vss rhigh w=1u l=100u
XR3 r3 r4 vss rhigh w=1u l=100u
XR4 r4 r5 vss rhigh w=1u l=100u
XR5 r5 r6 vss rhigh w=1u l=100u
XR6 r6 bottom vss rhigh w=1u l=100u
.ends bgr_filter_string7
