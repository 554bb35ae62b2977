kaupass ota bench on the extracted layout
* One ota at code 14 with its outputs held at vcm by 0 V sources. The bias nets come from
* ideal sources at the voltages that the bias cell gives at each corner in benches/ota.sp,
* picked by the supply (1.62 V ss_cold, 1.8 V tt, 1.98 V ff_hot).

.param bnv = {vdd < 1.7 ? 0.65879 : vdd > 1.9 ? 0.6064 : 0.62996}
.param bpv = {vdd < 1.7 ? 0.72049 : vdd > 1.9 ? 1.2856 : 1.0027}
.param cnv = {vdd < 1.7 ? 1.0578 : vdd > 1.9 ? 1.3388 : 1.1559}
.param cpv = {vdd < 1.7 ? 0.53857 : vdd > 1.9 ? 0.93306 : 0.74812}
.param vcmv = {vdd < 1.7 ? 0.81 : vdd > 1.9 ? 0.9898 : 0.89999}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vbn bn 0 {bnv}
vbp bp 0 {bpv}
vcn cn 0 {cnv}
vcp cp 0 {cpv}
vvcm vcm 0 {vcmv}
vc4 code4 0 0
vc3 code3 0 {vdd}
vc2 code2 0 {vdd}
vc1 code1 0 {vdd}
vc0 code0 0 0
vtsel tsel 0 0

* INPUT AND HELD OUTPUTS
vdiff d 0 dc 0 ac 1
ep inp vcm d 0 0.5
en inn vcm d 0 -0.5
x1 inp inn outp outn code4 code3 code2 code1 code0 tsel vcm bn bp cn cp vdd vss ota
vmp outp vcm 0
vmn outn vcm 0

.control
set num_threads=1
set noaskquit
op
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
ac dec 20 1e3 1e9
let gm = (i(vmp)-i(vmn))/2/v(d)
let ph = 180/pi*cph(gm)
let gm0 = mag(gm[0])*1e6
echo "gm_us = $&gm0"
meas ac ph927 find ph at=92.7e3
meas ac p2 when ph=-45
let exph = -ph927
let p2m = p2/1e6
echo "excess_phase_deg = $&exph"
echo "p2_mhz = $&p2m"
.endc
.end
