netlist case: the brown-out detector in a subcircuit of the deck
.subckt held vddh vref ib ok
xdut vddh 0 vref ib ok ancrel_bod
.ends held
xheld vddh vref ib ok held
.end
