* two ideal transconductance stages in a loop, broken at base by Tian's probe
.subckt two_pole_loop vss gain1=1000 f1=100 f2=100k
* The inverting first stage sets the DC gain and the first pole. The second stage has unity
* gain into rout || rin and sets the second pole with c2. rin loads the tap, so a voltage
* injection alone would read the second stage's gain as 2.
g1 n1 vss base vss 1m
r1 n1 vss {gain1 / 1m}
c1 n1 vss {1m / (6.283185307179586 * f1 * gain1)}
g2 vss tap n1 vss 2m
rout tap vss 1k
rin base vss 1k
c2 tap vss {1 / (6.283185307179586 * f2 * 500)}
VPROBE tap base dc 0 ac 1
IPROBE vss tap dc 0 ac 0
.ends two_pole_loop
