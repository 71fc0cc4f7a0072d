* ancrel_core: error amplifier and its offset trim, wired (first cut). Wiring and wire loads only.
* Included by decks (a level above the cells ancrel_ea and ancrel_trim, never listed as a cell).
.subckt ancrel_core vddh vss inp fb out cal calb cca ccb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ibea ibtrm
Xea vddh vss inp fb out cal calb cca ccb tp tn ibea ancrel_ea
Xtrim vddh vss ibtrm t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 tp tn ancrel_trim
XCWtp tp vss cparasitic c=20f    $ wire load estimate: folding node tp, trim array to the ea (not extracted)
XCWtn tn vss cparasitic c=20f    $ wire load estimate: folding node tn, trim array to the ea (not extracted)
XCWfb fb vss cparasitic c=10f    $ wire load estimate: fb inside the core, pin to the mux switch (not extracted)
XCWout out vss cparasitic c=20f  $ wire load estimate: out to the compensation capacitors (not extracted)
.ends ancrel_core
