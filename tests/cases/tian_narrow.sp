two-pole loop through the loop bench's Tian probe, second pole at 100k

.include tests/cases/two_pole_loop.spice
XDUT 0 two_pole_loop gain1=1000 f1=100 f2=100k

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
