startup: VREF after a 1 us supply ramp from 0 V

* 1.1 pF of gate at VREF, as in the dc bench
xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1

* The dc value is the supply of the working operating point; the
* transient starts from the pwl's 0 V
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd 0 vref vref

* Gear integration and steps of at most 0.1 us. With longer steps the
* Newton iterate goes to NaN on the pull-down string's inner nodes as su
* turns it on, and ngspice stops with "timestep too small" (naming vref,
* the first node it checks).
* A current tolerance of 100 pA (2 per mille of I_P) lets the strings'
* middle nodes settle when the legs are off; at
* the default 1 pA the startup_removed fault took 92,514 iterations for
* 11,870 points (508 s at tt, 27 C), with it 20,059 for 10,008 (144 s)
.option method=gear abstol=1e-10

* working state, as in the dc bench
.nodeset v(vref)=0.46 v(xdut.x)=0.455 v(xdut.pg)={vdd-0.344} v(xdut.a1o)=0.586 v(xdut.a1t)=0.815
.nodeset v(xdut.a1d)=0.166 v(xdut.d1)=0.203 v(xdut.r)=0.042 v(xdut.v4)=0.207 v(xdut.s1)=0.197
.nodeset v(xdut.v6)=0.427 v(xdut.s2)=0.227 v(xdut.n3)=0.494 v(xdut.n5)=0.493 v(xdut.vc)=0.642
.nodeset v(xdut.vt1)=0.279 v(xdut.vt2)=0.279 v(xdut.su)=0

* final_error: VREF at the end of the run against the working operating
* point, 1 when that point is not the working state (VREF under 0.3 V or
* the supply under 0.1 uA). settle_time: from the end of the ramp until
* VREF stays within 1 % of its value at the end of the run. The run lasts
* 1 ms, so a block that settles just after 500 us is seen settling well
* before the end. A transient cut short stops the run with an error.
.control
set num_threads=1
op
let supply = abs(i(vdd))
set working = $&v(vref)
set supply = $&supply
tran 1u 1m 0 0.1u
let stop = time[length(time) - 1]
if stop lt 0.999m
  echo "startup: the transient stops at $&stop s, short of 1 ms"
  quit 1
end
let final = v(vref)[length(v(vref)) - 1]
let final_error = abs(final - $working) / $working
if $working lt 0.3
  let final_error = 1
end
if $supply lt 0.1e-6
  let final_error = 1
end
let after = time gt 1u
let outside = (abs(v(vref) - final) gt 0.01 * final) * after
let last = vecmax(time * outside)
let settle_time = 0
if last gt 1u
  let settle_time = last - 1u
end
print final_error settle_time
.endc

.end
