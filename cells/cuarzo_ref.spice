.subckt cuarzo_ref vdd vss vref trim0 trim1 trim2 trim3 trim4
XCORE vdd vss base vcas ld1 ld2 bgr_core
XBIAS vdd vss ld2 base vcas nbias ncas bgr_bias
XAMP vdd vss ld1 ld2 vref nbias ncas bgr_amp
XTRIM vref base vss trim0 trim1 trim2 trim3 trim4 bgr_trim
XSTART vdd vss ld1 ld2 nbias bgr_startup
.ends cuarzo_ref
