* spread script on a high unit before a low one, the low one farther from the mean
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10 10.02 10 10 9.97 10 10
.include ../../benches/primitives/spread.ctl
.endc
.end
