netlist case: the whole macro through an include
.include netlist_macro.inc
xdut vddh 0 vddl vref vout vsel3 vsel2 vsel1 vsel0
+ trim_l5 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 cal_l cmp_l ok_l ancrel
xcl vout 0 cap_cmim w=20u l=20u
.control
op
.endc
.end
