noise1f: unit fingers alone and in parallel, gate-referred 1/f noise at about 50 nA a unit
* Template filled in by char/noise1f.tcl: HEADER is the model section, TEMP
* the temperature, UNITS the drain sources, current senses and instances of
* every size, SIGN 1 for nMOS and -1 for pMOS, STOP and STEP the gate sweep,
* TARGET the drain source current of one unit at the bias, SIZES the unit
* counts, POINTS, START and END the noise sweep.
@HEADER@
.temp @TEMP@

vg g 0 dc 0 ac 1
@UNITS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
set sqrnoise

* gate bias of one unit
dc vg 0 @STOP@ @STEP@
meas dc vbias find v(g) when vd1#branch=@TARGET@
alter vg dc = vbias
op
let vgate = @SIGN@*v(g)
foreach size @SIZES@
  let current = @SIGN@*(-i(vd$size))
  wrdata bias_{$size}.txt vgate current
end

* The totals plot is current after noise, so the spectrum is one plot back.
foreach size @SIZES@
  noise v(out$size) vg dec @POINTS@ @START@ @END@
  wrdata total_{$size}.txt inoise_total
  setplot previous
  wrdata spectrum_{$size}.txt inoise_spectrum
end
.endc

.end
