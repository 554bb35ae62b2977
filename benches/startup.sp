kaupass bias start-up
* Two copies of the bias cell, each loaded by four ota cells and by the diode-connected
* PMOS references of the buffer and the comparator. One supply rises in 10 us, the other
* in 1 ms. I_REF is the voltage across RB divided by the value of an identical resistor
* probed at the same corner and temperature.

.param fast_end = 10u
.param slow_end = 1m

* FAST RAMP
vfast vf 0 pwl(0 0 {fast_end} {vdd})
xbf vss vf vf vf vss bnf bpf cnf cpf vcmf ibf icf vf vss bias
vibf ibf ibfl 0
vicf icf icfl 0
xpbf ibfl ibfl vf vf sky130_fd_pr__pfet_01v8_lvt w=20 l=1
xpcf icfl icfl vf vf sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xof1 vcmf vcmf of1p of1n vss vf vf vf vss vss vcmf bnf bpf cnf cpf vf vss ota
xof2 vcmf vcmf of2p of2n vss vf vf vf vss vss vcmf bnf bpf cnf cpf vf vss ota
xof3 vcmf vcmf of3p of3n vss vf vf vf vss vss vcmf bnf bpf cnf cpf vf vss ota
xof4 vcmf vcmf of4p of4n vss vf vf vf vss vss vcmf bnf bpf cnf cpf vf vss ota
cf1 of1p of1n 10p
cf2 of2p of2n 6p
cf3 of3p of3n 10p
cf4 of4p of4n 6p

* SLOW RAMP
vslow vsl 0 pwl(0 0 {slow_end} {vdd})
xbs vss vsl vsl vsl vss bns bps cns cps vcms ibs ics vsl vss bias
vibs ibs ibsl 0
vics ics icsl 0
xpbs ibsl ibsl vsl vsl sky130_fd_pr__pfet_01v8_lvt w=20 l=1
xpcs icsl icsl vsl vsl sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xos1 vcms vcms os1p os1n vss vsl vsl vsl vss vss vcms bns bps cns cps vsl vss ota
xos2 vcms vcms os2p os2n vss vsl vsl vsl vss vss vcms bns bps cns cps vsl vss ota
xos3 vcms vcms os3p os3n vss vsl vsl vsl vss vss vcms bns bps cns cps vsl vss ota
xos4 vcms vcms os4p os4n vss vsl vsl vsl vss vss vcms bns bps cns cps vsl vss ota
cs1 os1p os1n 10p
cs2 os2p os2n 6p
cs3 os3p os3n 10p
cs4 os4p os4n 6p

* RESISTOR PROBE, SAME SIZE AS RB
vprobe probe 0 0.1
xprobe probe 0 0 sky130_fd_pr__res_high_po w=0.35 l=12.44

vss vss 0 0

* Newton's node tolerance is 100 uV here, not the default 1 uV. With 1 uV, while a supply is
* below about 0.35 V at ff, a quarter of the time points were rejected and the steps fell to tens
* of ps; the values of the nfet model's internal body nodes in the ota tail devices alternated
* from one point to the next. The 1 ms ramp did not end within 30 minutes. With 100 uV the tt
* run gives the same currents to six digits as with 1 uV (doc/failures/startup-deck-stall.md).
.options vntol=100u

.control
set num_threads=1
save i(vibf) i(vicf) i(vibs) i(vics) i(vprobe) v(xbf.rb) v(xbs.rb) v(vcmf) v(vcms) v(of1p) v(os1p) v(bnf) v(bns)
tran 200n 1.05m uic
rusage all
meas tran rbf find v(xbf.rb) at=60u
meas tran rbs find v(xbs.rb) at=1.05m
meas tran iprobe find i(vprobe) at=60u
meas tran icmf find i(vicf) at=60u
meas tran ibff find i(vibf) at=60u
meas tran icms find i(vics) at=1.05m
meas tran ibfs find i(vibs) at=1.05m
meas tran vof find v(of1p) at=60u
meas tran vos find v(os1p) at=1.05m
let iref_fast = -rbf*iprobe/0.1*1e6
let iref_slow = -rbs*iprobe/0.1*1e6
let ibuf_fast = -ibff*1e6
let ibuf_slow = -ibfs*1e6
let icmp_fast = -icmf*1e6
let icmp_slow = -icms*1e6
echo "iref_fast_ua = $&iref_fast"
echo "iref_slow_ua = $&iref_slow"
echo "ibuf_fast_ua = $&ibuf_fast"
echo "ibuf_slow_ua = $&ibuf_slow"
echo "icmp_fast_ua = $&icmp_fast"
echo "icmp_slow_ua = $&icmp_slow"
echo "out_fast_v = $&vof"
echo "out_slow_v = $&vos"
.endc
.end
