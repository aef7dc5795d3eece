* sized current cell under its switch, mirrored from a diode-connected reference cell
vdd avdd 0 {vdd}
iref avdd vbn 10u
ibias avdd vcas 10u
xbias vcas vcas 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.9 nf=1
xref vbn vcas vbn 0 0 current_cell_n_w25p2_l12p6_f4_clvt_wc8p0_lc1p0_fc2_wrap

* unit under a saturated switch whose drain sits at the low end of the output range
xunit tail vcas vbn 0 0 current_cell_n_w25p2_l12p6_f4_clvt_wc8p0_lc1p0_fc2_wrap
xswitch out avdd tail 0 sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.35 nf=2
vout out 0 0.6

* second unit with its drain driven directly, for the output resistance of the cell alone
xprobe drain vcas vbn 0 0 current_cell_n_w25p2_l12p6_f4_clvt_wc8p0_lc1p0_fc2_wrap
vdrain drain 0 0.5

* replicas that read the saturation voltages at the unit's own terminal voltages
xsource rsd vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=25.2 l=12.6 nf=4
vsource rsd 0 0.3
xcascode rcd vcas rcs 0 sky130_fd_pr__nfet_01v8_lvt w=16.0 l=1.0 nf=2
vcascode_d rcd 0 0.5
vcascode_s rcs 0 0.3

.control
op
let unit = -i(vout) * 1e6
echo "unit_current_ua = $&unit"
set middle = $&v(xunit.x1.m)
set tail = $&v(tail)
echo "switch_source_v = $tail"
echo "cascode_gate_v = $&v(vcas)"

alter vsource dc = $middle
alter vcascode_d dc = $tail
alter vcascode_s dc = $middle
op
let margin_source = ($middle - @m.xsource.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05) * 1e3
let margin_cascode = ($tail - $middle - @m.xcascode.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
echo "margin_source_mv = $&margin_source"
echo "margin_cascode_mv = $&margin_cascode"

* least over the drain range from the switch source up to the top of the output range
dc vdrain $tail 0.9 0.005
let current = -i(vdrain)
let resistance = 1 / deriv(current)
let rout = vecmin(resistance) / 1e6
echo "rout_mohm = $&rout"
.endc
.end
