* the hand weights in amperes
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 10.2e-6 10.1e-6 10.2e-6 9.7e-6 9.9e-6 10.0e-6 9.9e-6
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
