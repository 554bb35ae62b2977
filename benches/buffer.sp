* buffer into the ADC sampling network and the idle comparator: gain, GBW, noise, settling,
* supply current and THD

.param ibias=10u
.param period=1u
.param track=500n
.param edge=1n
.include $ROOT/benches/adc_load.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vcm vcm 0 {vdd/2}
Iib ib 0 {ibias}

* SAMPLING CLOCK
* Track for 500 ns of every 1 us. The reset to mid-supply sits inside the hold phase with margin at
* both ends, so that it never overlaps the track switch. static = 1 holds the network in track.
.param static=1
Vphi phi 0 pulse({vdd*static} {vdd} 0 {edge} {edge} {track-edge} {period})
Vphib phib 0 pulse({vdd*(1-static)} 0 0 {edge} {edge} {track-edge} {period})
Vreset reset 0 pulse(0 {vdd*(1-static)} {track+5n} {edge} {edge} {period-track-12n} {period})

* SIGNAL
.param offset=0
.param amplitude=0
Vip sp 0 dc {vdd/2+offset} ac 0.5 sin({vdd/2+offset} {amplitude} 10k)
Vin sn 0 dc {vdd/2-offset} ac 0.5 180 sin({vdd/2-offset} {-amplitude} 10k)
Rsp sp inp 1k
Rsn sn inn 1k

* DEVICE UNDER TEST
x1 inp inn outp outn vcm ib vdd 0 buffer
xap outp topp phi phib reset vmid vdd 0 adc_side
xan outn topn phi phib reset vmid vdd 0 adc_side
x2 outp outn square tm icmp vdd 0 comparator
Vtm tm 0 0
Iicmp icmp 0 0

.control
set num_threads=1

* SMALL SIGNAL IN TRACK
op
let ib_v = v(ib)
let out_cm_mv = 1e3*((v(outp)+v(outn))/2-v(vcm))
echo "ib_v = $&ib_v"
echo "out_cm_mv = $&out_cm_mv"
ac dec 50 100 1g
let h = v(outp)-v(outn)
let hdb = db(h)
meas ac gain_10k find hdb at=10k
let loop = h/(1-h)
let loop_db = db(loop)
meas ac fu when loop_db=0
let gbw = fu/1e6
echo "gain_10k_db = $&gain_10k"
echo "gbw_mhz = $&gbw"

* input capacitance per side, differential drive
let cin = imag((v(sp)-v(inp))/1k/v(inp))/(2*pi*frequency)
meas ac cin_1meg find cin at=1meg
let cin_ff = cin_1meg*1e15
echo "cin_ff = $&cin_ff"

* NOISE, 100 HZ TO 200 KHZ
noise v(outp,outn) vip dec 50 100 200k
setplot noise2
let noise = onoise_total*1e6
echo "noise_uvrms = $&noise"

* SETTLING FROM A SAMPLING KICK
* 100 mV differential at the input, the peak of a full-scale signal, so every track phase starts
* with a 100 mV step on the sampling capacitors from their mid-supply reset.
alterparam static=0
alterparam offset=0.05
reset
tran 0.2n 3.5u 0 0.5n
meas tran start when v(phi)=v(vmid) rise=3
let finish = start+490n
let at_300 = start+300n

* on the sampling capacitors
let vcap = v(topp)-v(topn)
meas tran final find vcap at=$&finish
meas tran settled find vcap at=$&at_300
meas tran step find vcap at=$&start
let error = abs(vcap-final)
let band = 1e-3*abs(final-step)
meas tran last_out when error=band fall=last from=$&start to=$&finish
let settle_ns = (last_out-start)*1e9
let settle_error_pct = 100*abs(settled-final)/abs(final-step)
echo "settle_ns = $&settle_ns"
echo "settle_error_pct = $&settle_error_pct"

* on the buffer output, against the same step
let vout = v(outp)-v(outn)
meas tran out_final find vout at=$&finish
meas tran out_settled find vout at=$&at_300
let out_error = abs(vout-out_final)
meas tran out_last when out_error=band fall=last from=$&start to=$&finish
let settle_out_ns = (out_last-start)*1e9
let settle_out_error_pct = 100*abs(out_settled-out_final)/abs(final-step)
echo "settle_out_ns = $&settle_out_ns"
echo "settle_out_error_pct = $&settle_out_error_pct"
meas tran idd avg i(vdd) from=1u to=3u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"

* THD, 200 MVPP DIFFERENTIAL AT 10 KHZ
* Fourier coefficients over exactly two periods after 50 us of start-up, harmonics 2 to 9.
alterparam offset=0
alterparam amplitude=0.05
reset
tran 5n 250u 50u 5n
linearize v(outp) v(outn)
let vd = v(outp)-v(outn)
let points = length(vd)-1
let window = vd[0,points-1]
let moment = time[0,points-1]
let k = 1
let fundamental = 0
let harmonics = 0
while k < 10
  let re = 2*mean(window*cos(2*pi*k*1e4*moment))
  let im = 2*mean(window*sin(2*pi*k*1e4*moment))
  let power = re*re+im*im
  if k = 1
    let fundamental = power
  else
    let harmonics = harmonics+power
  end
  let k = k+1
end
let thd_dbc = 10*log10(harmonics/fundamental)
let out_pp = 2*sqrt(fundamental)
echo "thd_dbc = $&thd_dbc"
echo "out_vpp = $&out_pp"
.endc
.end
