* Stand-in for the reference whose transient cannot pass 600 us: the
* square root of a negative number stops ngspice's time steps there.
.subckt vref VDD VSS VREF
vout VREF VSS dc 0.46 pwl(0 0 1u 0.46)
isupply VDD VSS dc 0.5u
bcut cut VSS v = 1e3 * sqrt(600u - time)
rcut cut VSS 1k
.ends vref
