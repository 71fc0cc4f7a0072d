* ancrel_core: error amplifier and offset trim
.subckt ancrel_core vddh vss inp fb out cal calb cca ccb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ibea ibtrm
Xea vddh vss inp fb out cal calb cca ccb tp tn ibea ancrel_ea
Xtrim vddh vss ibtrm t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 tp tn ancrel_trim
.ends ancrel_core
