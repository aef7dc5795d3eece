* switch drivers, the sized one and the half-size output stage, each driving the gates of a sized switch pair
vdd dvdd 0 {vdd}
vt t 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)

xsized t q qb dvdd 0 switch_driver_in0p42_ip0p84_pn0p42_pp0p84_on0p58_op4p8_l0p15_wrap
xpair outp outn q qb com 0 switch_pair_lvt_w4p0_l0p35_f2_wrap
xnarrow t q_narrow qb_narrow dvdd 0 switch_driver_in0p42_ip0p84_pn0p42_pp0p84_on0p42_op2p4_l0p15_wrap
xpair_narrow outp outn q_narrow qb_narrow com_narrow 0 switch_pair_lvt_w4p0_l0p35_f2_wrap

* each pair steers a unit into outputs held at the common-mode level
vp outp 0 0.75
vn outn 0 0.75
itail com 0 10u
itail_narrow com_narrow 0 10u

.control
tran 1p 11n
let supply = v(dvdd)[0]
let half = supply / 2
meas tran edge_rise when v(t)=$&half rise=1
meas tran edge_fall when v(t)=$&half fall=1

* where q and qb cross on each edge, in % of the supply, and the time from t's edge to the crossing
meas tran cross_rise when v(q)=v(qb) cross=1
meas tran cross_fall when v(q)=v(qb) cross=2
meas tran level_rise find v(q) at=cross_rise
meas tran level_fall find v(q) at=cross_fall
let crossing_rise = 100 * level_rise / supply
let crossing_fall = 100 * level_fall / supply
let delay_rise = (cross_rise - edge_rise) * 1e12
let delay_fall = (cross_fall - edge_fall) * 1e12
echo "crossing_pct = $&crossing_rise"
echo "crossing_pct = $&crossing_fall"
echo "delay_ps = $&delay_rise"
echo "delay_ps = $&delay_fall"

meas tran narrow_cross_rise when v(q_narrow)=v(qb_narrow) cross=1
meas tran narrow_cross_fall when v(q_narrow)=v(qb_narrow) cross=2
meas tran narrow_level_rise find v(q_narrow) at=narrow_cross_rise
meas tran narrow_level_fall find v(q_narrow) at=narrow_cross_fall
let narrow_crossing_rise = 100 * narrow_level_rise / supply
let narrow_crossing_fall = 100 * narrow_level_fall / supply
let narrow_delay_rise = (narrow_cross_rise - edge_rise) * 1e12
let narrow_delay_fall = (narrow_cross_fall - edge_fall) * 1e12
echo "narrow_crossing_pct = $&narrow_crossing_rise"
echo "narrow_crossing_pct = $&narrow_crossing_fall"
echo "narrow_delay_ps = $&narrow_delay_rise"
echo "narrow_delay_ps = $&narrow_delay_fall"
.endc
.end
