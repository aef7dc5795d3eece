* spread script on a unit current that is not a number
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10 10 10 10 10 10 10
let huge = 1e308 * 10
let units[4] = huge - huge
.include ../../benches/primitives/spread.ctl
.endc
.end
