* resistor divider swept over temperature for the box-method record
vsup vdd 0 3
rtop vdd vref 10k tc1=-2.3e-3
rbottom vref 0 5k

.control
dc temp -40 125 5
wrdata tempco_up.txt v(vref)
dc temp 125 -40 -5
wrdata tempco_down.txt v(vref)
.endc

.end
