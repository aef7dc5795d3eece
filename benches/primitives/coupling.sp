* Route coupling: the signal's capacitance to an aggressor beside it and to one crossing above
* Each route is placed twice, once with its side aggressor driven and once with the crossing one.
* The signal is held at 0.6 V by a source with no ac part, so its ac current is the coupled charge.

vsub vsub 0 0
vshield shield 0 0

xshielded_side sig1 shield side1 0 vsub shielded_route_m2_w0p3_s0p3_t0p52_e50p0_g1p12_a0p3_coupling
vsig1 sig1 0 dc 0.6 ac 0
vside1 side1 0 dc 0 ac 1

xshielded_cross sig2 shield 0 cross2 vsub shielded_route_m2_w0p3_s0p3_t0p52_e50p0_g1p12_a0p3_coupling
vsig2 sig2 0 dc 0.6 ac 0
vcross2 cross2 0 dc 0 ac 1

xbare_side sig3 side3 0 vsub bare_route_m2_w0p3_e50p0_g1p12_a0p3_coupling
vsig3 sig3 0 dc 0.6 ac 0
vside3 side3 0 dc 0 ac 1

xbare_cross sig4 0 cross4 vsub bare_route_m2_w0p3_e50p0_g1p12_a0p3_coupling
vsig4 sig4 0 dc 0.6 ac 0
vcross4 cross4 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let shielded_side = abs(imag(i(vsig1))) / omega * 1e18
let shielded_cross = abs(imag(i(vsig2))) / omega * 1e18
let bare_side = abs(imag(i(vsig3))) / omega * 1e18
let bare_cross = abs(imag(i(vsig4))) / omega * 1e18
echo "shielded_side_af = $&shielded_side"
echo "shielded_cross_af = $&shielded_cross"
echo "bare_side_af = $&bare_side"
echo "bare_cross_af = $&bare_cross"
.endc
.end
