* kaupass top: bias, biquad, ADC driver and test-mode counter

.subckt kaupass vdd vss inp inn outp outn code4 code3 code2 code1 code0 tm clk rst_n start sdo done

* BIAS AND TEST-MODE DRIVE
xbias code4 code3 code2 code1 code0 bn bp cn cp vcm ibuf icmp vdd vss bias
xtm tm tmi tmb vdd vss tmdrv

* FILTER
xcore inp inn nodep noden code4 code3 code2 code1 code0 tmi tmb vcm bn bp cn cp vdd vss biquad

* ADC DRIVER
xbuf nodep noden outp outn vcm ibuf vdd vss buffer

* TEST-MODE COUNT
xcmp outp outn osc tmi icmp vdd vss comparator
abridge_in [clk rst_n start osc] [dclk drst_n dstart dosc] kaupass_to_logic
acount [dclk drst_n dstart dosc] [dsdo ddone] kaupass_counter
abridge_out [dsdo ddone] [sdo done] kaupass_to_pins

* One threshold at half the supply, as a CMOS input has. Between two thresholds the bridge
* gives the counter an unknown, and in simulation an unknown on osc loses that edge in the
* synchroniser while one on clk makes a second rising edge.
.model kaupass_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model kaupass_to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

.ends kaupass
