* INL just above 0.0078 LSB
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 1.0079 0.9921 1 1 1 1 1
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
