* trim segment stand-in, shorted while its pin is low
.subckt segment a b level=0 unit=1k
rsegment a b {max(1m, unit*level/vdd)}
.ends segment
