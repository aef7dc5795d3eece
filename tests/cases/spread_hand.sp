* spread script on seven unit currents whose spread is worked out in the test
vsupply supply 0 1
rload supply 0 1k

.control
op
compose units values 9.99 10.00 10.01 10.02 9.98 10.00 10.04
.include ../../benches/primitives/spread.ctl
.endc
.end
