* spread script on an infinite unit current
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10 10 10 10 10 10 10
let units[2] = 1e308 * 10
.include ../../benches/primitives/spread.ctl
.endc
.end
