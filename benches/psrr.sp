cuarzo-ref supply rejection at 1 kHz

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice

* SUPPLY
Vsup src 0 dc {vdd} ac 1
Rsup src vdd 10
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* REFERENCE AT CODE 16
XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref
XLDO vref 0 vldo fb ldo_load

* OPERATING POINT
* The zero-current state is also a solution of the DC equations, so the solver is started near the working one.
.nodeset v(vref)=1.2 v(xdut.base)=1.02 v(xdut.ld1)={vdd-1.05} v(xdut.ld2)={vdd-1.05}

.control
op
let branch_total = v(xdut.xcore.e) / 0.044
let branch_two = (v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
if branch_total > 1 & branch_two > 1
  ac dec 20 10 10meg
  let rejection = -vdb(vref)
  meas ac psrr_1k find rejection at=1k
  let psrr_db = psrr_1k
  echo "psrr_db = $&psrr_db"
else
  echo "core not conducting: no figure"
end
.endc

.end
