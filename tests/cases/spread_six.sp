* spread script on six unit currents
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10 10 10 10 10 10.01
.include ../../benches/primitives/spread.ctl
.endc
.end
