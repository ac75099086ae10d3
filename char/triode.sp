triode: unit finger conductance near VDS = 0, and a run of units in series
* Template filled in by char/triode.tcl: HEADER is the deck header (model
* section), START, STOP and STEP the gate sweep, VDS the drain bias of the
* pair, TEMPS the sweep temperatures, PROBE the gate and PROBE_TEMP the
* temperature of the resistance probes, and CHAIN the units in series
* from node s@UNITS@ down to ground.
@HEADER@

vg g 0 @PROBE@

* one unit at +VDS and one at -VDS, for the central difference
vp dp 0 @VDS@
vn dn 0 -@VDS@
xp dp g 0 0 sg13_lv_nmos w=1u l=2u ng=1
xn dn g 0 0 sg13_lv_nmos w=1u l=2u ng=1

* single unit and the series run at DC 0, driven by a small signal
vu du 0 dc 0 ac 1
xu du g 0 0 sg13_lv_nmos w=1u l=2u ng=1
vs s@UNITS@ 0 dc 0 ac 1
@CHAIN@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach t @TEMPS@
  option temp=$t
  dc vg @START@ @STOP@ @STEP@
  let vgs = v(g)
  let gds = (i(vn) - i(vp)) / (2 * @VDS@)
  wrdata sweep_{$t}.txt vgs gds
end

option temp=@PROBE_TEMP@
op
let r_pair = 2 * @VDS@ / (i(vn) - i(vp))
wrdata pair.txt r_pair
ac lin 1 1 1
let r_unit = real(-1 / i(vu))
let r_series = real(-1 / i(vs))
wrdata series.txt r_unit r_series
.endc

.end
