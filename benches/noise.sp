noise: VREF noise from 0.1 to 10 Hz

* 1.1 pF of gate at VREF, as in the dc bench
xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1

vdd vdd 0 dc {vdd} ac 1
xdut vdd 0 vref vref

* working state, as in the dc bench
.nodeset v(vref)=0.46 v(xdut.x)=0.455 v(xdut.pg)={vdd-0.344} v(xdut.a1o)=0.586 v(xdut.a1t)=0.815
.nodeset v(xdut.a1d)=0.166 v(xdut.d1)=0.203 v(xdut.r)=0.042 v(xdut.v4)=0.207 v(xdut.s1)=0.197
.nodeset v(xdut.v6)=0.427 v(xdut.s2)=0.227 v(xdut.n3)=0.494 v(xdut.n5)=0.493 v(xdut.vc)=0.642
.nodeset v(xdut.vt1)=0.279 v(xdut.vt2)=0.279 v(xdut.su)=0

* vrms: the output noise of VREF integrated from 0.1 to 10 Hz, in V
.control
set num_threads=1
op
noise v(vref) vdd dec 20 0.1 10
setplot noise2
let vrms = onoise_total
print vrms
.endc

.end
