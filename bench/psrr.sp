* sietempmonitor supply rejection at vout with the sampling switch closed, code 16
.include ../netlist/sietempmonitor.spice
.include fixture.spice
.include adc_closed.spice

.control
set num_threads=1
save v(vdd) v(vout) v(sample) v(xdut.nb) v(xdut.eb) i(vunit)
save v(xdut.vtap)

op
let i_core_ua = 1e6 * (v(xdut.nb) - v(xdut.eb)) * (-i(vunit)) / r1_units
let switch_on = v(sample) gt 0.5 * v(vdd)
echo "i_core_ua = $&i_core_ua"

if switch_on
  * Ripple goes in behind the fixture's 10 Ohm, and rejection is taken against the ripple
  * that reaches the macro's vdd pin.
  alter vsupply acmag = 1
  ac dec 20 100 100meg
  let rejection_db = db(v(vdd)) - db(v(vout))
  meas ac psrr_1khz_db find rejection_db at=1k
  meas ac psrr_100khz_db find rejection_db at=100k
  meas ac psrr_1mhz_db find rejection_db at=1meg
  meas ac psrr_10mhz_db find rejection_db at=10meg
  let psrr_100mhz_db = rejection_db[length(rejection_db) - 1]
  echo "psrr_100mhz_db = $&psrr_100mhz_db"
  meas ac psrr_least_db min rejection_db

  * REJECTION AT VTAP
  * The follower copies vtap, so vtap's figure beside vout's shows where the ripple enters.
  let tap_rejection_db = db(v(vdd)) - db(v(xdut.vtap))
  meas ac tap_psrr_100khz_db find tap_rejection_db at=100k
  meas ac tap_psrr_1mhz_db find tap_rejection_db at=1meg
  meas ac tap_psrr_least_db min tap_rejection_db
  wrdata psrr.dat rejection_db tap_rejection_db
else
  echo "psrr: the sampling switch is open"
end
.endc
.end
