cuarzo-ref output over temperature, box method

.include cells/cuarzo_ref.spice
.include benches/ldo_load.spice

* SUPPLY
Vsup src 0 {vdd}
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
dc temp -40 125 5

* CORE CHECK
* Every point must have a tenth of the nominal branch currents, or the sweep has found the zero-current state.
let branch_total = minimum(v(xdut.xcore.e)) / 0.044
let branch_two = minimum(v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
if branch_total > 1 & branch_two > 1
  wrdata tempco.txt v(vref)
else
  echo "core not conducting over the sweep: no record written"
end
.endc

.end
