* spread script on no units vector
vsupply supply 0 1
rload supply 0 1k

.control
op
compose weights values 10 10 10 10 10 10 10
.include ../../benches/primitives/spread.ctl
.endc
.end
