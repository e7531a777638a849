Stack nodes of the kit's own two-input gates
* ----------------------------------------------------------------------------
* stack_kick.sp : kit gates' stack nodes past the rails
* ----------------------------------------------------------------------------
* Both inputs of sg13g2_nand2_1 fall together, and both inputs of
* sg13g2_nor2_1 rise together, as two thermometer bits do on a code jump.
* The series node of each gate is then left between two off devices and is
* kicked past its rail through their overlap capacitance. The figures are a
* reference for the project's own gates, which share the topology.

* supplies
vdd vdd 0 {vdd}

* inputs, 50 ps edges
va a 0 pulse({vdd} 0 1n 50p 50p 5n 10n)
vb b 0 pulse({vdd} 0 1n 50p 50p 5n 10n)
vc c 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
vd d 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)

* gates, 2 fF loads
xnand ynand a b vdd 0 sg13g2_nand2_1
xnor  ynor  c d vdd 0 sg13g2_nor2_1
cnand ynand 0 2f
cnor  ynor  0 2f

.tran 1p 12n
.save v(xnand.net1) v(xnor.net1) v(ynand) v(ynor) v(vdd)

.control
run
meas tran nand_low min v(xnand.net1) from=0.5n to=12n
meas tran nor_high max v(xnor.net1) from=0.5n to=12n
meas tran supply find v(vdd) at=1n
let stack_low_v = -nand_low
let stack_high_v = nor_high - supply
print stack_low_v stack_high_v
.endc
.end
