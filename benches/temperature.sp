temperature: VREF from -20 to 80 C at the corner's supply, box-method TC

* 1.1 pF of gate at VREF, as in the dc bench
xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1

vdd vdd 0 {vdd}
xdut vdd 0 vref vref

* working state, as in the dc bench
.nodeset v(vref)=0.46 v(xdut.x)=0.455 v(xdut.pg)={vdd-0.344} v(xdut.a1o)=0.586 v(xdut.a1t)=0.815
.nodeset v(xdut.a1d)=0.166 v(xdut.d1)=0.203 v(xdut.r)=0.042 v(xdut.v4)=0.207 v(xdut.s1)=0.197
.nodeset v(xdut.v6)=0.427 v(xdut.s2)=0.227 v(xdut.n3)=0.494 v(xdut.n5)=0.493 v(xdut.vc)=0.642
.nodeset v(xdut.vt1)=0.279 v(xdut.vt2)=0.279 v(xdut.su)=0

* tc: (largest - least VREF) / (mean VREF x 100 C) over the eleven points
* from -20 to 80 C, in ppm/C. The points are printed for the second number.
.control
set num_threads=1
dc temp -20 80 10
if length(v(vref)) ne 11
  echo "temperature: the sweep holds $&length(v(vref)) points, not 11"
  quit 1
end
let tc = 1e6 * (vecmax(v(vref)) - vecmin(v(vref))) / (mean(v(vref)) * 100)
print v(vref)
print tc
.endc

.end
