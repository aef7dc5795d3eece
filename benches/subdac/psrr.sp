* sub-DAC supply rejection at 1 MHz, code 7 held, ripple on the one supply behind avdd and dvdd
.include supply_network.sp
vsupply supply 0 dc {vdd} ac 1
.param lumped_junctions = 0
xnetwork supply 0 avdd avss dvdd dvss supply_network lumped_junctions={lumped_junctions}
iref avdd iref {iref}
vcm cm 0 {vcm}
rp outp cm {rload}
rn outn cm {rload}
cp outp 0 {cload}
cn outn 0 {cload}
xdut dvdd dvdd dvdd outp outn iref avdd avss dvdd dvss subdac

.control
ac lin 1 1meg 1meg
let psrr = -db(v(outp) - v(outn))
echo "psrr_db = $&psrr"
.endc
.end
