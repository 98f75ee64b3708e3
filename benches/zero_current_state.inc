* ZERO-CURRENT STATE
* Only leakage sets these nodes, so the values are rounded from the zero-current solution at
* typical. The loads, the mirror and the start-up sense sit near vdd and are written from it.
* The under-voltage hold starts on, the slower of its two states to leave, and the bypass
* with it is closed and its timer reset.
.param zero_vref=0 zero_base=0 zero_ld1={vdd-0.45} zero_ld2={vdd-0.45} zero_vcas=0.8
+ zero_nbias=0.33 zero_ncas={vdd-0.35} zero_a1={vdd-1.07} zero_a2={vdd-1.07}
+ zero_tail={vdd-1.18} zero_x1={vdd-0.28} zero_x2={vdd-0.45} zero_copy=0.36 zero_shift=0.04
+ zero_sense={vdd} zero_gate=0 zero_ldo_nb=0.72 zero_ldo_tail=0.48 zero_c1=0.37 zero_c2=0.37
+ zero_e=0 zero_e2=0 zero_out=0 zero_mid=0
+ zero_hold_det={vdd} zero_ready=0 zero_hold={vdd} zero_timer={vdd} zero_done=0 zero_close={vdd}
+ zero_rep_bias={vdd-0.31} zero_rep_coll={vdd-0.13} zero_rep_e1={vdd-0.67} zero_rep_e2={vdd-0.6}
