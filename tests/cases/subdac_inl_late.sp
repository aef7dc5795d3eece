* largest INL at code 5
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 0.99 1.00 0.99 0.99 0.98 1.02 1.03
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
