stack_r: deep-triode resistance of the 16-unit stack against one unit, gate at VREF

.param gate=0.48 unit_drop=1m

* 16 mV across the stack, so each unit sees the 1 mV of the single unit
vgate g 0 {gate}
vstack b16 0 dc 0 ac {16*unit_drop}
xstack 0 b16 g 0 stack_16_nmos
vunit d1 0 dc 0 ac {unit_drop}
xunit d1 g 0 0 nmos_unit_ring

.control
set num_threads=1
set numdgt=10

* A DC drop of 1 mV per unit reads the stack about 4 % high at this gate,
* because the upper units sit on a raised source, and at 0.1 mV or less the
* DC currents of the PSP model are too coarse. So the drops are small signals
* around VDS = 0, at 1 Hz where the capacitances are negligible.
ac lin 1 1 1
let r_stack = real(v(b16))/real(-i(vstack))
let r_unit = real(v(d1))/real(-i(vunit))
let stack_ratio = r_stack/(16*r_unit)
print r_stack r_unit stack_ratio
.endc

.end
