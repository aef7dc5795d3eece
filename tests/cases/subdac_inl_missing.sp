* no weights
vsupply supply 0 1
rload supply 0 1k
.control
op
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
