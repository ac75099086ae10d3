dvbe: VBE of one npn13G2 unit against eight in parallel, over temperature

.param collector_current=5u

* forced collector currents, VCB held at zero by the base buffers
i1 0 c1 {collector_current}
i8 0 c8 {collector_current}
e1 b1 0 c1 0 1
e8 b8 0 c8 0 1
xdut c1 b1 0 c8 b8 0 0 npn_1to8

.control
set num_threads=1
set numdgt=10

* A temperature sweep that starts far from 27 C meets a NaN in ngspice's
* VBIC self-heating code on its first solve, so both sweeps start next to
* 27 C and are joined below.
dc temp 26 -20 -1
let celsius = "temp-sweep"
let dvbe = v(b1) - v(b8)
set below = $curplot
dc temp 27 80 1
let celsius = "temp-sweep"
let dvbe = v(b1) - v(b8)
let dvbe_27 = dvbe[0]

* join the sweeps
let count = length({$below}.celsius)
let temps = vector(count + length(celsius))
let deltas = temps
let k = 0
while k < length(temps)
  if k < count
    let temps[k] = {$below}.celsius[k]
    let deltas[k] = {$below}.dvbe[k]
  else
    let temps[k] = celsius[k - count]
    let deltas[k] = dvbe[k - count]
  end
  let k = k + 1
end

* least-squares slope
let offsets = temps - mean(temps)
let dvbe_slope = mean(offsets*deltas)/mean(offsets*offsets)

* against (k/q) ln 8, SI values of 2019
let boltzmann = 1.380649e-23
let charge = 1.602176634e-19
let slope_ratio = dvbe_slope/(boltzmann/charge*ln(8))

print dvbe_27 dvbe_slope slope_ratio
.endc

.end
