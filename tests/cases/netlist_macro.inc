* netlist case: the macro's top level
.include ../../ip/ancrel.sp
