* unit slice with the lvt switch: reference unit, cascode bias branch, one unit and its switch pair
vdd avdd 0 {vdd}
iref avdd vbn 10u

* cascode bias from the reference through an NMOS copy and a PMOS mirror, as in the sub-DAC
xcopy pgate vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=25.2 l=12.6 nf=4
xmirror_in pgate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16.0 l=2.0 nf=4
xmirror_out vcas pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=16.0 l=2.0 nf=4
xbias vcas vcas 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.9 nf=1
xref vbn vcas vbn 0 0 current_cell_n_w25p2_l12p6_f4_clvt_wc8p0_lc1p0_fc2_wrap
xunit com vcas vbn 0 0 current_cell_n_w25p2_l12p6_f4_clvt_wc8p0_lc1p0_fc2_wrap

* q high steers the unit to outp; both outputs start at the common-mode level
xpair outp outn avdd 0 com 0 switch_pair_lvt_w4p0_l0p35_f2_wrap
vp outp 0 0.75
vn outn 0 0.75

* replicas that read the saturation voltages at the slice's own terminal voltages
xsource rsd vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=25.2 l=12.6 nf=4
vsource rsd 0 0.3
xcascode rcd vcas rcs 0 sky130_fd_pr__nfet_01v8_lvt w=8.0 l=1.0 nf=2
vcascode_d rcd 0 0.5
vcascode_s rcs 0 0.25
xswitch rwd avdd rws 0 sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
vswitch_d rwd 0 0.6
vswitch_s rws 0 0.5

.control
* unit current with both outputs at the common-mode level
op
let unit = -i(vp) * 1e6
echo "unit_current_ua = $&unit"

* outp at the low end of its range, which also puts the shared source lowest; the off
* switch leaks most with its drain at the top of the range
alter vp dc = 0.6
alter vn dc = 0.9
op
let leak = -i(vn) * 1e9
echo "off_leak_na = $&leak"
set middle = $&v(xunit.x1.m)
set tail = $&v(com)
echo "switch_source_v = $tail"
echo "cascode_gate_v = $&v(vcas)"

alter vsource dc = $middle
alter vcascode_d dc = $tail
alter vcascode_s dc = $middle
alter vswitch_s dc = $tail
op
let margin_source = ($middle - @m.xsource.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05) * 1e3
let margin_cascode = ($tail - $middle - @m.xcascode.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let margin_switch = (0.6 - $tail - @m.xswitch.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
echo "margin_source_mv = $&margin_source"
echo "margin_cascode_mv = $&margin_cascode"
echo "margin_switch_mv = $&margin_switch"

* least over the output range, outn back at the common-mode level
alter vn dc = 0.75
dc vp 0.6 0.9 0.005
let current = -i(vp)
let resistance = 1 / deriv(current)
let rout = vecmin(resistance) / 1e6
echo "rout_mohm = $&rout"
.endc
.end
