vsup vdd 0 {vdd}
rtop vdd vref 10k
rbase vref n0 5180

* LADDER
xsegment0 n0 n1 segment level={trim0} unit=76
xsegment1 n1 n2 segment level={trim1} unit=152
xsegment2 n2 n3 segment level={trim2} unit=304
xsegment3 n3 n4 segment level={trim3} unit=608
xsegment4 n4 0 segment level={trim4} unit=1216

.control
op
let vref_v = v(vref)
print vref_v
.endc

.end
