* a NaN weight after the first
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 1.02 1.01 1.02 1 0.99 1.00 0.99
let huge = 1e308 * 10
let weights[3] = huge - huge
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
