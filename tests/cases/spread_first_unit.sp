* spread script on the greatest deviation on the first unit
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10.05 10 10 10.01 10 9.99 10
.include ../../benches/primitives/spread.ctl
.endc
.end
