* input device of the residue amplifier at the least summing-node voltage, and its tail
* The caller puts the kit's .lib section, .temp and the gate voltage (.param gate) ahead of this.

* one side of the pair at half the tail current, drain near the folding node
vgate gate 0 {gate}
vdrain drain 0 0.9
xinput drain gate source 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=10
isource source 0 150u

* the same device with its body on its source, as in an isolated p-well
xtied drain gate tied tied sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=10
itied tied 0 150u

* tail at the whole 300 uA, diode-connected to read its saturation voltage
itail 0 tail 300u
xtail tail tail 0 0 sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=4

.control
op
let source_v = v(source)
let tail_vdsat = @m.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = (source_v - tail_vdsat - 0.05) * 1e3
let tied_margin = (v(tied) - tail_vdsat - 0.05) * 1e3
echo "input_source_v = $&source_v"
echo "tail_vdsat_v = $&tail_vdsat"
echo "tail_margin_mv = $&margin"
echo "tail_margin_tied_mv = $&tied_margin"
.endc
