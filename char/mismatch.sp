mismatch: pairs of diode-connected sides fed by equal ideal currents, one operating point
* Template filled in by char/mismatch.tcl: HEADER is the model section,
* SEED the draw seed, TEMP the temperature in Celsius, UNITS the unit
* fingers of one side (subcircuit side, drain and gate on d), PAIRS the
* current sources and sides, and NODES the pair nodes to write.
@HEADER@
.option seed=@SEED@
.temp @TEMP@

.subckt side d
@UNITS@
.ends

@PAIRS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
wrdata pairs.txt @NODES@
.endc

.end
