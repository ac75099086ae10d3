dc: operating point of the reference, VREF and the supply current

* 1.1 pF of gate at VREF (1.09 to 1.16 pF over the corners), a 100 um2 lv nMOS
xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1

vdd vdd 0 {vdd}
xdut vdd 0 vref vref

* working state, so that .op does not settle at zero current
.nodeset v(vref)=0.46 v(xdut.pg)={vdd-0.2} v(xdut.a1o)=0.3 v(xdut.a1t)=0.78 v(xdut.d2)=0.46
.nodeset v(xdut.d1)=0.2 v(xdut.v4)=0.2 v(xdut.s1)=0.2 v(xdut.v6)=0.42 v(xdut.s2)=0.23
.nodeset v(xdut.vc)=0.65 v(xdut.vt1)=0.2 v(xdut.vt2)=0.2 v(xdut.n9)=0.3 v(xdut.su)=0

.control
set num_threads=1
op
let current = abs(i(vdd))
print vref current
.endc

.end
