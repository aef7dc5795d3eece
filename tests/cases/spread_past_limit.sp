* spread script on seven unit currents whose spread is just past 0.1 %
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 10 10 10.01001 10 10 9.98999 10
.include ../../benches/primitives/spread.ctl
.endc
.end
