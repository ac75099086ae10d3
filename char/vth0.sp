vth0: one unit finger at VDS = 50 mV, VGS swept at five temperatures
* Template filled in by char/vth0.tcl: HEADER is the deck header (model
* section), MODEL the device, SIGN 1 for nMOS and -1 for pMOS, STOP and
* STEP the gate sweep in volts, and TEMPS the temperatures in Celsius.
@HEADER@

vd d 0 {@SIGN@*0.05}
vg g 0 0
xdut d g 0 0 @MODEL@ w=1u l=2u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach t @TEMPS@
  option temp=$t
  dc vg 0 @STOP@ @STEP@
  let vgs = @SIGN@*v(g)
  let id = @SIGN@*(-i(vd))
  wrdata sweep_{$t}.txt vgs id
end
.endc

.end
