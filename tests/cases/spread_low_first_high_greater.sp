* spread script on a low unit before a high one, the high one farther from the mean
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10 9.98 10 10 10.03 10 10
.include ../../benches/primitives/spread.ctl
.endc
.end
