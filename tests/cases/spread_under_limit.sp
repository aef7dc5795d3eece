* spread script on seven unit currents whose spread is just under 0.1 %
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10 10 10.00999 10 10 9.99001 10
.include ../../benches/primitives/spread.ctl
.endc
.end
