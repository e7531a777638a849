probe
vdd vdd 0 {vdd}
.op
.control
run
print v(vdd)
.endc
.end
