* sietempmonitor shift of the sample's mean under supply ripple, sampling switch closed, code 16
.include ../netlist/sietempmonitor.spice
.include fixture.spice
.include adc_closed.spice

* The shift builds up with vtap's time constant of 3 to 5 us, so each run lasts 40 us and the
* mean is taken over its last 2 us, a whole number of periods at every frequency.
.param ripple=0.1 stop=40u window=2u megahertz=30
.csparam ripple=ripple
.csparam stop=stop
.csparam window=window
.csparam megahertz=megahertz

.control
set num_threads=1
save v(held) v(sample) v(vdd) v(xdut.vtap) v(xdut.nb) v(xdut.eb)

op
let switch_on = v(sample) gt 0.5 * v(vdd)
if switch_on
  * Each analysis makes a new plot, so the values that the runs share are kept as variables.
  let start = stop - window
  let amplitude = ripple / 2
  set start = "$&start"
  set amplitude = "$&amplitude"

  * QUIET RUN
  tran 100n $&stop 0 100n
  meas tran quiet_held avg v(held) from=$start to=$&stop
  meas tran quiet_tap avg v(xdut.vtap) from=$start to=$&stop
  let core = v(xdut.nb) - v(xdut.eb)
  meas tran quiet_core avg core from=$start to=$&stop
  set quiet_held = "$&quiet_held"
  set quiet_tap = "$&quiet_tap"
  set quiet_core = "$&quiet_core"

  * RIPPLE RUN
  * The ripple goes in behind the fixture's 10 Ohm, as in the psrr bench. A step of a fortieth
  * of a period keeps the mean within a few microvolts of a finer step. Each frequency is a run
  * of its own, so that the five run side by side.
  let frequency = megahertz * 1e6
  let step = 1 / (40 * frequency)
  alter @vripple[sin] = [ 0 $amplitude $&frequency ]
  tran $&step $&stop 0 $&step
  meas tran rippled_held avg v(held) from=$start to=$&stop
  meas tran rippled_tap avg v(xdut.vtap) from=$start to=$&stop
  let core = v(xdut.nb) - v(xdut.eb)
  meas tran rippled_core avg core from=$start to=$&stop
  let shift = 1000 * (rippled_held - $quiet_held)
  let tap_shift = 1000 * (rippled_tap - $quiet_tap)
  let core_shift = 100 * (rippled_core / $quiet_core - 1)
  let magnitude = abs(shift)
  echo "ripple_shift_mv = $&magnitude"
  echo "signed_shift_mv = $&shift"
  echo "tap_shift_mv = $&tap_shift"
  echo "core_shift_pct = $&core_shift"
else
  echo "ripple: the sampling switch is open"
end
.endc
.end
