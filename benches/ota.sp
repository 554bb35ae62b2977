kaupass ota block bench
* x1 works into the floating 6 pF of node B with its own common-mode loop closed.
* x2 has its outputs held at vcm by 0 V sources, so their currents give Gm(f) and the
* open-loop HD3, which is taken from the output current of a 10 kHz transient.
* x3 is a damping cell behind swap, with tsel tied to tm, for the swap lag.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vddo vddo 0 {vdd}
vc4 code4 0 0
vc3 code3 0 {vdd}
vc2 code2 0 {vdd}
vc1 code1 0 {vdd}
vc0 code0 0 0
xbias code4 code3 code2 code1 code0 bn bp cn cp vcm ibuf icmp vdd vss bias
vibuf vdd ibuf 0
vicmp vdd icmp 0

* CLOSED COPY
vdiff1 d1 0 dc 0 ac 1
e1p inp1 vcm d1 0 0.5
e1n inn1 vcm d1 0 -0.5
x1 inp1 inn1 op1 on1 code4 code3 code2 code1 code0 vss vcm bn bp cn cp vddo vss ota
cload op1 on1 6p
cwp op1 0 10f
cwn on1 0 10f

* HELD COPY
vdiff2 d2 0 dc 0 ac 1 sin(0 0.1 10k)
e2p inp2 vcm d2 0 0.5
e2n inn2 vcm d2 0 -0.5
x2 inp2 inn2 op2 on2 code4 code3 code2 code1 code0 vss vcm bn bp cn cp vdd vss ota
* SWAP INTO A DAMPING CELL
vdiff3 d3 0 dc 0 ac 1
e3p sip vcm d3 0 0.5
e3n sin vcm d3 0 -0.5
vtm tm 0 0
vtmb tmb 0 {vdd}
xswap sip sin sop son tm tmb vdd vss swap
x3 sop son op3 on3 code4 code3 code2 code1 code0 tm vcm bn bp cn cp vdd vss ota
c3 op3 on3 6p

eop fp 0 vcm 0 1
eon fn 0 vcm 0 1
vmp op2 fp 0
vmn on2 fn 0

.control
set num_threads=1
set noaskquit

* OPERATING POINT AT CODE 14
op
let vs = v(vdd)
set vsup = "$&vs"
let idd = -i(vddo)*1e6
let ocm = ((v(op1)+v(on1))/2-v(vcm))*1e3
print v(bn) v(bp) v(cn) v(cp) v(vcm)
echo "idd_ua = $&idd"
echo "ocm_err_mv = $&ocm"
let vbn = v(bn)
let vbp = v(bp)
let vcn = v(cn)
let vcp = v(cp)
let vvcm = v(vcm)
echo "bn_v = $&vbn"
echo "bp_v = $&vbp"
echo "cn_v = $&vcn"
echo "cp_v = $&vcp"
echo "vcm_v = $&vvcm"

* GM AND SECOND POLE
ac dec 20 1e3 1e9
let gm = (i(vmp)-i(vmn))/2/v(d2)
let ph = 180/pi*cph(gm)
let gm0 = mag(gm[0])*1e6
echo "gm_us = $&gm0"
meas ac ph927 find ph at=92.7e3
meas ac p2 when ph=-45
let exph = -ph927
let p2m = p2/1e6
echo "excess_phase_deg = $&exph"
echo "p2_mhz = $&p2m"

* DC GAIN INTO THE FLOATING LOAD
ac lin 1 0.01 0.01
let gdc = db(v(op1,on1)/v(d1))
echo "gain_db = $&gdc"

* INPUT-REFERRED NOISE
noise v(op1,on1) vdiff1 dec 20 100 200e3
let vnt = inoise_total*1e6
echo "vn_int_uv = $&vnt"
setplot previous
let vn10 = inoise_spectrum[40]*1e9
echo "vn_10k_nv = $&vn10"

* GM AGAINST CODE
echo "code gm_us" > gm_codes.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let b4 = floor(c/16)*$vsup
  let b3 = (floor(c/8) - 2*floor(c/16))*$vsup
  let b2 = (floor(c/4) - 2*floor(c/8))*$vsup
  let b1 = (floor(c/2) - 2*floor(c/4))*$vsup
  let b0 = (c - 2*floor(c/2))*$vsup
  alter vc4 dc = $&b4
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b1
  alter vc0 dc = $&b0
  ac lin 1 1e3 1e3
  let g = 1e6*mag((i(vmp)-i(vmn))/2/v(d2))
  echo "$code $&g" >> gm_codes.txt
end

* SWAP LAG AT CODE 31, STRAIGHT AND CROSSED
alter vc4 dc = $vsup
alter vc3 dc = $vsup
alter vc2 dc = $vsup
alter vc1 dc = $vsup
alter vc0 dc = $vsup
ac lin 1 1e6 1e6
let lag1 = -180/pi*cph(v(sop,son)/v(d3))/360/1e6*1e9
echo "swap_lag_ns = $&lag1"
alter vtm dc = $vsup
alter vtmb dc = 0
ac lin 1 1e6 1e6
let lag2 = -180/pi*cph(-v(sop,son)/v(d3))/360/1e6*1e9
alter vtm dc = 0
alter vtmb dc = $vsup
echo "swap_lag_test_ns = $&lag2"

* HD3 AT CODE 0, 100 MV PEAK
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
tran 50n 200u 100u
linearize
let id = (i(vmp)-i(vmn))/2
let npts = length(id)
let wt = 2*pi*10e3*(time-time[0])
let s1 = id*sin(wt)
let c1 = id*cos(wt)
let s3 = id*sin(3*wt)
let c3 = id*cos(3*wt)
let a1 = mean(s1)*npts-(s1[0]+s1[npts-1])/2
let b1 = mean(c1)*npts-(c1[0]+c1[npts-1])/2
let a3 = mean(s3)*npts-(s3[0]+s3[npts-1])/2
let b3 = mean(c3)*npts-(c3[0]+c3[npts-1])/2
let hd3 = 20*log10(sqrt(a3^2+b3^2)/sqrt(a1^2+b1^2))
echo "hd3_dbc = $&hd3"
rusage all
.endc
.end
