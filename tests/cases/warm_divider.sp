warm_op test circuit: a diode below a divider
.param vin=1.0
vin in 0 dc {vin}
r1 in mid 1k
r2 mid 0 3k
d1 mid 0 dtest
.model dtest d is=1e-14
.option reltol=1e-6 vntol=1e-9
.end
