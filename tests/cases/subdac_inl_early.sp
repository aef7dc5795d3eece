* largest INL at code 2
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 1.03 1.02 0.98 0.99 0.99 1.00 0.99
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
