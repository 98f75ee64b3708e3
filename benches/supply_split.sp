cuarzo-ref supply rejection split by block supply

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice

* REFERENCE WITH SPLIT SUPPLIES
* The top level again, with a series source between vdd and each block's supply pin. All of
* them carry 0 V, so the operating point is the reference's own, and the control section
* drives one at a time with AC. The lines must follow cuarzo_ref block for block. A new block
* gets its supply source here and its name in the list of blocks below, and make
* supply-split checks both against the top level. At code 16 trim4 is the only trim gate
* tied to vdd, and VSPLIT_TRIM carries its path.
.subckt cuarzo_ref_split vdd vss vref trim0 trim1 trim2 trim3 trim4
XCORE vdd_core vss base vcas ld1 ld2 bgr_core
XREP vdd_replica vss base ld2 nbias bgr_replica
XBIAS vdd_bias vss ld2 base vcas nbias ncas bgr_bias
XAMP vdd_amp vss ld1 ld2 out nbias ncas bgr_amp
XTRIM out base vss trim0 trim1 trim2 trim3 trim4_trim bgr_trim
XSTART vdd_startup vss ld1 ld2 nbias bgr_startup
XFILT out mid vref vss bgr_filter
XHOLD vdd_hold vss out ready bgr_hold
XBYP vdd_bypass vss ready nbias mid vref bgr_bypass
VSPLIT_CORE vdd_core vdd dc 0 ac 0
VSPLIT_REPLICA vdd_replica vdd dc 0 ac 0
VSPLIT_BIAS vdd_bias vdd dc 0 ac 0
VSPLIT_AMP vdd_amp vdd dc 0 ac 0
VSPLIT_STARTUP vdd_startup vdd dc 0 ac 0
VSPLIT_TRIM trim4_trim trim4 dc 0 ac 0
VSPLIT_HOLD vdd_hold vdd dc 0 ac 0
VSPLIT_BYPASS vdd_bypass vdd dc 0 ac 0
.ends cuarzo_ref_split

* SUPPLY
* The pin itself carries no AC.
Vsup src 0 dc {supply_dc} pwl(0 0 10u {vdd})
Rsup src vdd 10
Csup vdd 0 1n
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* REFERENCE AT CODE 16
XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref_split
XLDO vref 0 vldo fb ldo_load

.include benches/op_state.inc

.control
set blocks = ( core replica bias amp startup trim hold bypass )

op
let branch_total = v(xdut.xcore.e) / 0.044
let branch_two = (v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
if branch_total > 1 & branch_two > 1

  * EVERY BLOCK TOGETHER
  * The same response as the psrr bench, and the dip is taken from this run.
  foreach block $blocks
    alter v.xdut.vsplit_{$block} acmag=1
  end

  * The AC run solves its own operating point, and where that fails ngspice stays on the plot
  * of the op above, so every AC run checks the length of vref before it prints.
  ac dec 20 10 10meg
  if length(v(vref)) < 2
    echo "no operating point for the AC run: no figure"
    quit 1
  end
  let rejection = -vdb(vref)
  let all_dip_db = vecmin(rejection)
  let dip = 0
  while rejection[dip] > all_dip_db
    let dip = dip + 1
  end
  let one_k = 0
  while real(frequency[one_k]) < 999.999
    let one_k = one_k + 1
  end
  let all_1k_db = rejection[one_k]
  let dip_khz = real(frequency[dip]) / 1000
  echo "all_1k_db = $&all_1k_db"
  echo "all_dip_db = $&all_dip_db"
  echo "dip_khz = $&dip_khz"
  set one_k = $&one_k
  set dip = $&dip
  foreach block $blocks
    alter v.xdut.vsplit_{$block} acmag=0
  end

  * ONE BLOCK AT A TIME
  * Rejection in dB, and the phase of vref against the block's supply in degrees.
  foreach block $blocks
    alter v.xdut.vsplit_{$block} acmag=1
    ac dec 20 10 10meg
    if length(v(vref)) < 2
      echo "no operating point for the AC run: no figure"
      quit 1
    end
    let at_1k = v(vref)[$one_k]
    let at_dip = v(vref)[$dip]
    let path_1k_db = -db(at_1k)
    let path_1k_deg = 180 / pi * ph(at_1k)
    let path_dip_db = -db(at_dip)
    let path_dip_deg = 180 / pi * ph(at_dip)
    echo "{$block}_1k_db = $&path_1k_db"
    echo "{$block}_1k_deg = $&path_1k_deg"
    echo "{$block}_dip_db = $&path_dip_db"
    echo "{$block}_dip_deg = $&path_dip_deg"
    alter v.xdut.vsplit_{$block} acmag=0
  end
else
  echo "core not conducting: no figure"
end
.endc

.end
