cuarzo-ref output noise from 10 Hz to 100 kHz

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
  noise v(vref) Vsup dec 20 10 100k
  wrdata noise_spectrum.txt noise1.onoise_spectrum
  setplot noise2
  let vn_uvrms = onoise_total * 1e6
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "core not conducting: no figure"
end
.endc

.end
