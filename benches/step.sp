step: VREF after a 20 mV step on VDD

* 1.1 pF of gate at VREF, as in the dc bench
xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1

* 20 mV up in 100 ns at 10 us
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.1u {vdd+0.02})
xdut vdd 0 vref vref

* working state, as in the dc bench
.nodeset v(vref)=0.46 v(xdut.x)=0.455 v(xdut.pg)={vdd-0.344} v(xdut.a1o)=0.586 v(xdut.a1t)=0.815
.nodeset v(xdut.a1d)=0.166 v(xdut.d1)=0.203 v(xdut.r)=0.042 v(xdut.v4)=0.207 v(xdut.s1)=0.197
.nodeset v(xdut.v6)=0.427 v(xdut.s2)=0.227 v(xdut.n3)=0.494 v(xdut.n5)=0.493 v(xdut.vc)=0.642
.nodeset v(xdut.vt1)=0.279 v(xdut.vt2)=0.279 v(xdut.su)=0

* overshoot: the largest excursion of VREF from its final value after the
* step (V); settle_time: from the step until VREF stays within 0.01 % of
* its final value, the mean of the last 10 us. A run still outside that
* band at its end has no final value, so it stops with an error.
.control
set num_threads=1
tran 20n 110u 0 20n
meas tran final avg v(vref) from=100u to=110u
let after = time gt 10u
let deviation = abs(v(vref) - final)
let overshoot = vecmax(deviation * after)
let band = 1e-4 * final
let outside = (deviation gt band) * after
let last = vecmax(time * outside)
if outside[length(outside) - 1] gt 0
  echo "step: VREF is still outside 0.01 % of its final value at the end of the run"
  quit 1
end
let settle_time = 0
if last gt 10u
  let settle_time = last - 10u
end
print overshoot settle_time
.endc

.end
