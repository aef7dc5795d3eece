* the hand weights in reverse order
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 0.99 1.00 0.99 0.97 1.02 1.01 1.02
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
