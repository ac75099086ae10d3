subthreshold: unit finger in saturation, VGS swept at five temperatures and four source-body biases
* Template filled in by char/subthreshold.tcl: HEADER is the deck header
* (model section), VDS the drain bias, START, STOP and STEP the gate sweep,
* TEMPS the temperatures in Celsius and VSBS the source-body biases in volts.
* The source stays at ground and the body is pulled down by VSB, which is
* the same device bias as a source raised above a grounded body.
@HEADER@

vd d 0 @VDS@
vg g 0 0
vb 0 b 0
xdut d g 0 b sg13_lv_nmos w=1u l=2u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach t @TEMPS@
  option temp=$t
  foreach vsb @VSBS@
    alter vb dc=$vsb
    dc vg @START@ @STOP@ @STEP@
    let vgs = v(g)
    let id = -i(vd)
    wrdata sweep_{$t}_{$vsb}.txt vgs id
  end
end
.endc

.end
