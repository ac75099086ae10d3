* Stand-in for the reference in the start-up bench's own tests: VREF and the
* supply current are sources. {working} and {drawn} set the operating
* point, {late} the time at which VREF steps into its final 0.46 V.
.subckt vref VDD VSS VREF
vout VREF VSS dc {working} pwl(0 0 1u 0.2 {late} 0.2 {late + 10n} 0.46)
isupply VDD VSS dc {drawn}
.ends vref
