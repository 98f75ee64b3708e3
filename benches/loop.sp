cuarzo-ref loop gain, broken at the base node

.include cells/bgr_core.spice
.include cells/bgr_replica.spice
.include cells/bgr_bias.spice
.include cells/bgr_amp.spice
.include cells/bgr_trim.spice
.include cells/bgr_startup.spice
.include cells/bgr_filter.spice
.include cells/bgr_hold.spice
.include cells/bgr_bypass.spice
.include benches/ldo_load.spice

* REFERENCE WITH THE PROBE
* The top level again, with the divider tap and the core's bases split by Tian's probe: a
* series source and a shunt current source, driven in turn. The divider keeps its real load
* and the bases keep their real drive, so the base-node pole stays in the loop. The lines
* must follow cuarzo_ref line for line, apart from the tap of XTRIM and the two probe sources.

.subckt cuarzo_ref_probed vdd vss vref trim0 trim1 trim2 trim3 trim4
XCORE vdd vss base vcas ld1 ld2 bgr_core
XREP vdd vss base ld2 nbias bgr_replica
XBIAS vdd vss ld2 base vcas nbias ncas bgr_bias
XAMP vdd vss ld1 ld2 out nbias ncas bgr_amp
XTRIM out tap vss trim0 trim1 trim2 trim3 trim4 bgr_trim
XSTART vdd vss ld1 ld2 nbias bgr_startup
XFILT out mid vref vss bgr_filter
XHOLD vdd vss out ready bgr_hold
XBYP vdd vss ready nbias mid vref bgr_bypass
VPROBE tap base dc 0 ac 1
IPROBE vss tap dc 0 ac 0
.ends cuarzo_ref_probed

* SUPPLY
Vsup src 0 dc {supply_dc} pwl(0 0 10u {vdd})
Rsup src vdd 10
Csup vdd 0 1n  ; local decoupling at the pin, 10 ns with Rsup
Vldo vldo 0 {vdd}
Vfb fb 0 1.2

* REFERENCE AT CODE 16
XDUT vdd 0 vref 0 0 0 0 vdd cuarzo_ref_probed
XLDO vref 0 vldo fb ldo_load
Croute vref 0 0  ; routing to the LDOs, set in the control section

* BYPASS HELD CLOSED
* The closed runs tie the switch gate to the supply through Rforce. The open runs leave it at
* 1e15 ohm, ten times the solver's own shunt.
Vforce force 0 dc {vdd}
Rforce force xdut.xbyp.close 1e15

.include benches/op_state.inc

.control
op
let branch_total = v(xdut.xcore.e) / 0.044
let branch_two = (v(xdut.xcore.e2) - v(xdut.xcore.e)) / 0.0055
if branch_total > 1 & branch_two > 1
  let base_current_na = i(v.xdut.vprobe) * 1e9
  echo "base_current_na = $&base_current_na"

  * LOOP GAIN
  * With the pin as it is and with 10 pF of routing from vref to ground, first with the
  * bypass open as in regulation, then held closed as while the reference powers up.
  set probe = xdut
  set forced = 1
  foreach closed 0 1
    if $closed > 0
      alter rforce = 1
      op
      let bypass_gate_v = v(xdut.xbyp.close)
      echo "bypass_gate_v = $&bypass_gate_v"
      if bypass_gate_v < 0.9 * v(vdd)
        set forced = 0
        echo "bypass gate not held at the supply: no closed figure"
      end
    end
    foreach route 0 10p
      alter croute = $route
      .include benches/tian.inc
      if margin_found
        if $closed = 0
          if $route > 0
            let pm_route_deg = pm_deg
            let fc_route_khz = fc_khz
            echo "pm_route_deg = $&pm_route_deg"
            echo "fc_route_khz = $&fc_route_khz"
          else
            echo "pm_deg = $&pm_deg"
            echo "fc_khz = $&fc_khz"
            echo "gain_1k_db = $&gain_1k_db"
          end
        end
        if $closed > 0 & $forced > 0
          if $route > 0
            let pm_closed_route_deg = pm_deg
            let fc_closed_route_khz = fc_khz
            echo "pm_closed_route_deg = $&pm_closed_route_deg"
            echo "fc_closed_route_khz = $&fc_closed_route_khz"
          else
            let pm_closed_deg = pm_deg
            let fc_closed_khz = fc_khz
            echo "pm_closed_deg = $&pm_closed_deg"
            echo "fc_closed_khz = $&fc_closed_khz"
          end
        end
      end
    end
  end
else
  echo "core not conducting: no figure"
end
.endc

.end
