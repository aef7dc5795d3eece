* sub-DAC supply rejection at 1 MHz, code 7 held, one supply for avdd and dvdd
vsupply supply 0 dc {vdd} ac 1
vavss avss 0 0
vdvss dvss 0 0
iref supply iref {iref}
vcm cm 0 {vcm}
rp outp cm {rload}
rn outn cm {rload}
cp outp 0 {cload}
cn outn 0 {cload}
xdut supply supply supply outp outn iref supply avss supply dvss subdac

.control
ac lin 1 1meg 1meg
let psrr = -db(v(outp) - v(outn))
echo "psrr_db = $&psrr"
.endc
.end
