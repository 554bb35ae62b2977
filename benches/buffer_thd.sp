* buffer alone as wired in the top level: THD of a clean 200 mVpp tone at node B, and its offset
.include $ROOT/benches/adc_load.spice

* SUPPLY AND BIAS
* The bias cell feeds the buffer and the comparator as in the top level. The code pins only move
* the replica DAC, which the buffer does not use.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtm tm 0 0
xbias vss vss vss vss vss bn bp cn cp vcm ibuf icmp vdd vss bias
xtm tm tmi tmb vdd vss tmdrv
Cbn bn 0 100p
Cbp bp 0 20p

* 10 KHZ AT NODE B, 200 MVPP DIFFERENTIAL
Vmid vmid 0 {vdd/2}
Vip nodep vmid sin(0 0.05 1e4 0)
Vin vmid noden sin(0 0.05 1e4 0)

* BUFFER, COMPARATOR WITH TM LOW, ADC NETWORK
xbuf nodep noden outp outn vcm ibuf vdd vss buffer
xcmp outp outn osc tmi icmp vdd vss comparator
Cosc osc 0 5f

* ADC SAMPLING AT 1 MS/S, 500 NS TRACKING, AS IN THE THD DECK
Vphi phi 0 pulse({vdd} 0 30.5u 2n 2n 498n 1u)
Vphib phib 0 pulse(0 {vdd} 30.5u 2n 2n 498n 1u)
Breset reset 0 v = {vdd}*u(time-30.25e-6)*0.5*(1+tanh(176*(sin(2*pi*1e6*(time-30.501e-6))-0.0628)))
xadcp outp topp phi phib reset vmid vdd vss adc_side
xadcn outn topn phi phib reset vmid vdd vss adc_side

.save v(topp) v(topn) v(phi) v(outp) v(outn) v(vcm)
.control
set num_threads=1
optran 0 0 0 100n 100u 0
tran 10n 130u 0 50n
wrdata thd.txt v(topp)-v(topn) v(phi)

* OFFSET AT REST
* The tone starts at zero phase, so the first point is the settled operating point with no input.
let offset = 1e3*(v(outp)[0]-v(outn)[0])
let out_cm = 1e3*((v(outp)[0]+v(outn)[0])/2-v(vcm)[0])
echo "offset_mv = $&offset"
echo "out_cm_mv = $&out_cm"
.endc
.end
