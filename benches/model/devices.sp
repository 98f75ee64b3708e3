* Tight tolerances, because a Gummel point solved to the default 0.1% of its current puts
* up to 26 uV of noise on VBE, which dVBE multiplies by eight on the base.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* NPN13G2 UNIT
* Emitter at ground, collector 70 mV above the base as under the core cascodes, fed apart
* from the base so that the base current is read directly, and the
* substrate 0.45 V below the emitter, so the collector sits about 1.1 V above the substrate
* as it does in the core.
Vbe base 0 0.6
Ecb coll shift base 0 1
Vcb shift 0 0.07
Vemit emit 0 0
Vsub sub 0 -0.45
XQ coll base emit sub npn13G2 Nx=1 selft=0

* LEAKAGE DUMMY
* Base and emitter on the substrate, collector at the c1 voltage.
Vdummy dcoll 0 1.09
XQD dcoll 0 0 0 npn13G2 Nx=1 selft=0

* RHIGH UNITS
* 10 mV across, about what a unit of R2 or Rb carries.
Vr6 r6top 0 0.505
Vr6b r6bot 0 0.495
XR6 r6top r6bot 0 rhigh w=1u l=6u
Vr22 r22top 0 0.505
Vr22b r22bot 0 0.495
XR22 r22top r22bot 0 rhigh w=1u l=22.5u

* TRIM SWITCH
* On, with the source and well near the ladder's upper end.
Vsw swsrc 0 1.15
Vswd swdrn 0 1.149
XMS swdrn 0 swsrc swsrc sg13_hv_pmos w=40u l=0.45u ng=8

* CORE LOAD
* One load of the pair, two 4/16 units as a diode from vdd.
Vload ldsrc 0 {vdd}
Vvsg ldgate 0 {vdd-1.0}
XMLA ldgate ldgate ldsrc ldsrc sg13_hv_pmos w=4u l=16u ng=1
XMLB ldgate ldgate ldsrc ldsrc sg13_hv_pmos w=4u l=16u ng=1

.control
foreach celsius @TEMPS@
  option temp=$celsius

  * Gummel sweep of the unit, with the fixed devices read at each point
  dc Vbe 0.1 1.0 0.001
  let temp_c = 0 * v(base) + ($celsius)
  let ic = -i(Vcb)
  let ie = i(Vemit)
  let ib = -i(Vbe)
  let isub = i(Vsub)
  let idummy = 0 * v(base) - i(Vdummy)
  let r6 = 0 * v(base) + 0.01 / -i(Vr6)
  let r22 = 0 * v(base) + 0.01 / -i(Vr22)
  let ron = 0 * v(base) + 0.001 / -i(Vsw)
  wrdata npn.txt temp_c ic ie ib isub idummy r6 r22 ron
  set appendwrite

  * Load diode sweep
  dc Vvsg @GATE_HIGH@ @GATE_LOW@ -0.001
  let temp_c = 0 * v(ldgate) + ($celsius)
  let vsg = v(ldsrc) - v(ldgate)
  let iload = -i(Vload)
  wrdata load.txt temp_c vsg iload
  destroy all
end
.endc
