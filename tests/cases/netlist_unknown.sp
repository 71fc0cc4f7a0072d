netlist case: a cell that is not in the library
xdut vddh 0 vref ok ancrel_pump
.end
