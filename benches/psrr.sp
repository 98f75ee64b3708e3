cuarzo-ref supply rejection at 1 kHz, 100 kHz and its lowest point

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice

* SUPPLY
Vsup src 0 dc {supply_dc} pwl(0 0 10u {vdd}) ac 1
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* REFERENCE AT CODE 16
XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref
XLDO vref 0 vldo fb ldo_load

.include benches/op_state.inc

.control
op
let branch_total = v(xdut.xcore.e) / 0.044
let branch_two = (v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
if branch_total > 1 & branch_two > 1

  * HEADROOM
  * Unjudged, for the amplifier's headroom table at 2.4 and 3.6 V.
  let pair_vds_v = min(v(xdut.xamp.a1), v(xdut.xamp.a2)) - v(xdut.xamp.tail)
  let amp_cascode_vds_v = min(v(xdut.xamp.x1) - v(xdut.xamp.a1), v(xdut.xamp.x2) - v(xdut.xamp.a2))
  let amp_tail_vds_v = v(xdut.xamp.tail)
  let core_cascode_vds_v = min(v(xdut.ld1) - v(xdut.xcore.c1), v(xdut.ld2) - v(xdut.xcore.c2))
  let vcas_tap_vsd_v = v(vdd) - v(xdut.vcas)
  let stage2_vsd_v = v(vdd) - v(xdut.out)
  let limiter_vsd_v = v(vdd) - v(xdut.xamp.lim)
  echo "pair_vds_v = $&pair_vds_v"
  echo "amp_cascode_vds_v = $&amp_cascode_vds_v"
  echo "amp_tail_vds_v = $&amp_tail_vds_v"
  echo "core_cascode_vds_v = $&core_cascode_vds_v"
  echo "vcas_tap_vsd_v = $&vcas_tap_vsd_v"
  echo "stage2_vsd_v = $&stage2_vsd_v"
  echo "limiter_vsd_v = $&limiter_vsd_v"

  * AC RUN
  * The analysis solves its own operating point, and where that fails ngspice stays on the
  * plot of the op above, so the length of vref is checked before any figure is printed.
  ac dec 20 10 10meg
  if length(v(vref)) < 2
    echo "no operating point for the AC run: no figure"
    quit 1
  end
  let rejection = -vdb(vref)
  meas ac psrr_db find rejection at=1k
  meas ac psrr_100k_db find rejection at=100k

  * LOWEST REJECTION
  let psrr_min_db = vecmin(rejection)
  let index = 0
  while rejection[index] > psrr_min_db
    let index = index + 1
  end
  let psrr_min_khz = real(frequency[index]) / 1000
  echo "psrr_min_db = $&psrr_min_db"
  echo "psrr_min_khz = $&psrr_min_khz"
  wrdata psrr_curve.txt rejection
else
  echo "core not conducting: no figure"
end
.endc

.end
