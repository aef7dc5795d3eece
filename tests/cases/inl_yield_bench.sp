* five samples drawn at a unit sigma of 0.4 %, through the bench's INL and DNL script
vsupply supply 0 1
rload supply 0 1k
.control
op
compose weights values 0.997802 1.008735 0.999644 0.997273 0.997642 1.004334 1.000213
.include ../../benches/subdac/inl_dnl.ctl
compose weights values 0.997998 0.995413 1.002316 0.994807 0.997905 1.002116 0.997988
.include ../../benches/subdac/inl_dnl.ctl
compose weights values 0.999463 0.998782 1.003970 0.997895 1.005203 1.005063 1.004250
.include ../../benches/subdac/inl_dnl.ctl
compose weights values 0.996218 0.995202 1.004468 0.997243 0.993925 1.006289 1.001883
.include ../../benches/subdac/inl_dnl.ctl
compose weights values 1.002066 1.002942 0.996971 1.001461 1.003087 0.998716 0.999337
.include ../../benches/subdac/inl_dnl.ctl
.endc
.end
