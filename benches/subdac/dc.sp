* sub-DAC static currents at each code, both outputs at the common-mode level
.include static.sp
vp outp 0 {vcm}
vn outn 0 {vcm}
xdut b2 b1 b0 outp outn iref avdd avss dvdd dvss subdac

* replicas at the unit's sizes (unit_replicas.spice beside the netlist) that read the saturation
* voltages of unit 0 and of the mirror's output device at their own terminal voltages
xsource rsd iref 0 0 replica_source
vsource rsd 0 0.3
xcascode rcd rcg rcs 0 replica_cascode
vcascode_g rcg 0 0.8
vcascode_d rcd 0 0.5
vcascode_s rcs 0 0.25
xmirror rmd rmg rms rms replica_mirror
vmirror_d rmd 0 0.9
vmirror_g rmg 0 0.8
vmirror_s rms 0 {vdd}

* A tighter relative tolerance, as in the mismatch bench, for the unit currents' spread
.options reltol=1e-4

* straight to gmin stepping, as in the mismatch bench: every point of the code sweep failed the
* direct attempt
.options noopiter gminfactor=30

.control
* the ground pins return the reference too; avdd feeds the reference and the bias branch
dc vcode 0 7 1
let avdd = -i(vavdd)[0] * 1e6
echo "avdd_current_ua = $&avdd"
let supply = (i(vavss) + i(vdvss)) * 1e6
let code = 0
while code < 8
  let this = supply[code]
  echo "supply_current_ua = $&this"
  let code = code + 1
end

let outp_current = -i(vp) * 1e6
let units = outp_current[1,7] - outp_current[0,6]
let step = 0
while step < 7
  let this = units[step]
  echo "unit_current_ua = $&this"
  let step = step + 1
end
.include ../primitives/spread.ctl

* every unit at outp, which sits at the low end of its range
alter vcode dc = 7
alter vp dc = 0.6
op
set middle = $&v(xdut.xcore.m0)
set tail = $&v(xdut.xcore.com0)
echo "cascode_gate_v = $&v(xdut.xcore.vcas)"
echo "switch_source_v = $tail"
alter vcascode_g dc = $&v(xdut.xcore.vcas)
alter vsource dc = $middle
alter vcascode_d dc = $tail
alter vcascode_s dc = $middle
alter vmirror_d dc = $&v(xdut.xcore.vcas)
alter vmirror_g dc = $&v(xdut.xcore.pgate)
op
let margin_source = ($middle - v(xsource.n) - @m.xsource.xupper.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05) * 1e3
let margin_cascode = ($tail - $middle - @m.xcascode.xdevice.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let margin_mirror = (v(rms) - v(rmd) - abs(@m.xmirror.xdevice.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_source_mv = $&margin_source"
echo "margin_cascode_mv = $&margin_cascode"
echo "margin_mirror_mv = $&margin_mirror"

* capacitance on the cascode's source from the source device's drain, unit 0 as a whole: the
* channel and overlap part and the junction, whose area the replica takes from the drawn array
let drain_capacitance = (@m.xsource.xupper.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xsource.xupper.msky130_fd_pr__nfet_01v8_lvt[capbd]) * 1e15
echo "source_drain_cap_ff = $&drain_capacitance"

* the off switches leak most with outp and their sources low and outn at the top of its range
alter vn dc = 0.9
op
let leak = -i(vn) * 1e9 / 7
echo "off_leak_na = $&leak"
.endc
.end
