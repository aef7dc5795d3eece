* largest DNL on a unit below the mean
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 10.0 10.0 10.0 9.5 10.0 10.3 10.2
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
