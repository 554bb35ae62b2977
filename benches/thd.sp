* kaupass THD at 10 kHz from the ADC samples
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/kaupass.spice
.include $ROOT/benches/adc_load.spice
.model kaupass_counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/osc_counter"]

.param tone = 0.1
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

xdut vdd vss inp inn outp outn code4 code3 code2 code1 code0 tm clk rst_n start sdo done kaupass
Csdo sdo 0 1p
Cdone done 0 1p

* SUPPLY, CODE AND TESTER PINS
* The run starts from the operating point at full supply, so it spends no time points on a
* power-up. Reset is still pulsed to bring the counter out of its unknown state.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcode0 code0 0 {vdd*bit0}
Vcode1 code1 0 {vdd*bit1}
Vcode2 code2 0 {vdd*bit2}
Vcode3 code3 0 {vdd*bit3}
Vcode4 code4 0 {vdd*bit4}
Vtm tm 0 0
Vstart start 0 0
Vrst rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
Vclk clk 0 0

* 10 KHZ THROUGH 10 KOHM, 200 MVPP DIFFERENTIAL
Vcm srccm 0 {vdd/2}
Vsp srcp srccm sin(0 {tone/2} 1e4 0)
Vsn srccm srcn sin(0 {tone/2} 1e4 0)
Rsp srcp inp 10k
Rsn srcn inn 10k

* ADC SAMPLING AT 1 MS/S, 500 NS TRACKING
* The sampler tracks until 30 us, when the tone's onset has decayed to 2e-5 of itself (the
* slowest pole has 2.7 us), and then samples with the first hold at 30.5 us. Before that its
* edges would cut the step for no sample.
Vmid vmid 0 {vdd/2}
Vphi phi 0 pulse({vdd} 0 30.5u 2n 2n 498n 1u)
Vphib phib 0 pulse(0 {vdd} 30.5u 2n 2n 498n 1u)
* The reset falls inside the hold phase and sets no sample, so it comes from a smooth source
* with 2 ns edges and no breakpoints: high from 30.511 us to 30.991 us in every period.
Breset reset 0 v = {vdd}*u(time-30.25e-6)*0.5*(1+tanh(176*(sin(2*pi*1e6*(time-30.501e-6))-0.0628)))
xadcp outp topp phi phib reset vmid vdd vss adc_side
xadcn outn topn phi phib reset vmid vdd vss adc_side

.save v(topp) v(topn) v(phi) v(xdut.xcore.ap) v(xdut.xcore.an) v(xdut.nodep) v(xdut.noden) v(xdut.bn) v(xdut.vcm)
.options klu
.control
set num_threads=1

* The operating point is settled by 100 us of transient at full supply, as in the trim bench's
* decks, and never taken from ngspice's own fallback.
optran 0 0 0 100n 100u 0

* 100 ns maximum step: the sampling edges are breakpoints, so the held value is taken at the
* switch edge whatever the step. Against 50 ns it moved THD by at most 0.09 dB at the three corners
* and codes 0 and 31, for 13% fewer time points.
tran 10n 130u 0 100n
rusage all
wrdata thd.txt v(topp)-v(topn) v(phi)

* OPERATING POINT
let op_cm_a = (v(xdut.xcore.ap)[0]+v(xdut.xcore.an)[0])/2
let op_cm_b = (v(xdut.nodep)[0]+v(xdut.noden)[0])/2
let op_bn = v(xdut.bn)[0]
let op_vcm = v(xdut.vcm)[0]
echo "cm_a = $&op_cm_a" > op_thd.txt
echo "cm_b = $&op_cm_b" >> op_thd.txt
echo "bn = $&op_bn" >> op_thd.txt
echo "vcm = $&op_vcm" >> op_thd.txt
let op_cm_a_mv = 1e3*(op_cm_a-op_vcm)
let op_cm_b_mv = 1e3*(op_cm_b-op_vcm)
echo "op_cm_a_mv = $&op_cm_a_mv"
echo "op_cm_b_mv = $&op_cm_b_mv"
echo "op_bn_v = $&op_bn"
.endc
.end
