.subckt bgr_curv vss base ld2

* CURVATURE SINK
* Gate on the base node, which holds 1.02 V at every temperature, so the sink current rises far
* slower than the core's, which follows T^1.69. Its share of the ld2 load is therefore largest
* when cold, and at 0.49 V of base voltage per unit of that share it bends the base voltage down
* at both ends, against the convex bow of VBE. The gate takes no current from the divider tap,
* so the correction is the same at every trim code. The loop holds ld1 at ld2, so the supply
* pays the sink's 4 to 11 nA twice.
XMK ld2 base vss vss sg13_hv_nmos w=0.3u l=300u ng=1  ; long for a small share, 0.6 of the share that levels typical alone

.ends bgr_curv
