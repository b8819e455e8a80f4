* sietempmonitor output after a trim code step on a steady supply
.include ../netlist/sietempmonitor.spice
.include fixture.spice

.param step_code=17
.csparam start_code={code}
.csparam end_code={step_code}
.csparam pin_high={vdd}

.save v(vout) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set num_threads=1
let first = start_code
let last = end_code
let high = pin_high

* live operating point at the new code, the value the step must reach
alterparam code = $&last
reset
op
wrdata code_step_op.dat v(vout)

alterparam code = $&first
reset

* STEP
* Each pin's source keeps its 1 kOhm and moves with a 2 ns edge at 10 us.
let before = vector(5)
let after = vector(5)
let bit = 0
while bit < 5
  let weight = 2^bit
  let before[bit] = high * (floor(first/weight) - 2*floor(first/(2*weight)))
  let after[bit] = high * (floor(last/weight) - 2*floor(last/(2*weight)))
  let bit = bit + 1
end
let b0 = before[0]
let a0 = after[0]
let b1 = before[1]
let a1 = after[1]
let b2 = before[2]
let a2 = after[2]
let b3 = before[3]
let a3 = after[3]
let b4 = before[4]
let a4 = after[4]
alter @vtrim0[pwl] = [ 0 $&b0 10u $&b0 10.002u $&a0 ]
alter @vtrim1[pwl] = [ 0 $&b1 10u $&b1 10.002u $&a1 ]
alter @vtrim2[pwl] = [ 0 $&b2 10u $&b2 10.002u $&a2 ]
alter @vtrim3[pwl] = [ 0 $&b3 10u $&b3 10.002u $&a3 ]
alter @vtrim4[pwl] = [ 0 $&b4 10u $&b4 10.002u $&a4 ]

tran 20n 90u 0 50n
wrdata code_step.dat v(vout) v(trim0) v(trim4)
.endc
.end
