* kaupass idle supply current from a transient
.include $ROOT/spice/biquad.spice
.include $ROOT/spice/kaupass.spice
.include $ROOT/benches/adc_load.spice
.model kaupass_counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/osc_counter"]

xdut vdd vss inp inn outp outn code4 code3 code2 code1 code0 tm clk rst_n start sdo done kaupass
Csdo sdo 0 1p
Cdone done 0 1p

* NOMINAL CODE 14, TEST MODE OFF, TESTER CLOCK STOPPED
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0
Vcode0 code0 0 0
Vcode1 code1 0 pwl(0 0 10u {vdd})
Vcode2 code2 0 pwl(0 0 10u {vdd})
Vcode3 code3 0 pwl(0 0 10u {vdd})
Vcode4 code4 0 0
Vtm tm 0 0
Vstart start 0 0
Vrst rst_n 0 pwl(0 0 12u 0 12.002u {vdd})
Vclk clk 0 0

* QUIET INPUT THROUGH 10 KOHM
Vcm srccm 0 pwl(0 0 10u {vdd/2})
Rsp srccm inp 10k
Rsn srccm inn 10k

* ADC SAMPLING AT 1 MS/S
Vmid vmid 0 pwl(0 0 10u {vdd/2})
Vphi phi 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
Vphib phib 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vreset reset 0 pulse(0 {vdd} 510n 2n 2n 478n 1u)
xadcp outp topp phi phib reset vmid vdd vss adc_side
xadcn outn topn phi phib reset vmid vdd vss adc_side

.save i(Vdd)
.options klu
.control
set num_threads=1
tran 10n 100u 0 50n
rusage all
meas tran idd_avg avg i(Vdd) from=90u to=100u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
