two-pole loop through the loop bench's Tian probe, DC gain under 1, so no crossover

.include tests/cases/two_pole_loop.spice
XDUT 0 two_pole_loop gain1=0.5 f1=100 f2=400k

.control
set probe = xdut
.include benches/tian.inc
if margin_found
  echo "pm_deg = $&pm_deg"
  echo "fc_khz = $&fc_khz"
  echo "gain_1k_db = $&gain_1k_db"
end
.endc

.end
