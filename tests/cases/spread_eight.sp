* spread script on eight unit currents
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10 10 10 10 10 10 10.01 10
.include ../../benches/primitives/spread.ctl
.endc
.end
