* largest DNL on a unit above the mean
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 10.0 10.1 10.0 10.6 10.0 9.7 9.8
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
