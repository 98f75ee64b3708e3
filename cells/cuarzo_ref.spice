.subckt cuarzo_ref vdd vss vref trim0 trim1 trim2 trim3 trim4
XCORE vdd vss base vcas ld1 ld2 bgr_core
XREP vdd vss base ld2 nbias bgr_replica
XBIAS vdd vss ld2 base vcas nbias ncas bgr_bias
XAMP vdd vss ld1 ld2 out nbias ncas bgr_amp
XTRIM out base vss trim0 trim1 trim2 trim3 trim4 bgr_trim
XSTART vdd vss ld1 ld2 nbias bgr_startup
XFILT out mid vref vss bgr_filter
XHOLD vdd vss out ready bgr_hold
XBYP vdd vss ready nbias mid vref bgr_bypass
.ends cuarzo_ref
