* kaupass loop stability: buffer differential and common-mode loops, core common-mode loops

* The feedback pair of the DDA is wired inside the cell, so no series point of either loop can be
* reached from here. Both loops are instead opened by symmetry at their own DC operating point.
* The input pair is an exact copy of the feedback pair, and the vcm side of the common-mode sense
* pairs is a copy of the output side, so each closed-loop response is H = T/(1+T) and the loop
* gain follows as T = H/(1-H).

.include $ROOT/benches/adc_load.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vtrack phi 0 {vdd}
Vhold phib 0 0
Vreset reset 0 0

* The comparator also hangs on the outputs. With tm low its coupling capacitors are tied to vss
* through the hold switches, which is the heavier load.
Vtm tm 0 0

* DIFFERENTIAL LOOP
xbias1 code4 code3 code2 code1 code0 bn1 bp1 cn1 cp1 vcm1 ib1 icmp1 vdd 0 bias
Vip inp vcm1 dc 0 ac 0.5
Vin inn vcm1 dc 0 ac 0.5 180
x1 inp inn outp outn vcm1 ib1 vdd 0 buffer
xap outp topp phi phib reset vmid vdd 0 adc_side
xan outn topn phi phib reset vmid vdd 0 adc_side
x3 outp outn square1 tm icmp1 vdd 0 comparator

* COMMON-MODE LOOP
xbias2 code4 code3 code2 code1 code0 bn2b bp2b cn2b cp2b vcm2r ib2 icmp2 vdd 0 bias
Vcm2 vcm2 vcm2r dc 0 ac 1
Vcp cinp vcm2r 0
Vcn cinn vcm2r 0
x2 cinp cinn coutp coutn vcm2 ib2 vdd 0 buffer
xbp coutp ctopp phi phib reset vmid vdd 0 adc_side
xbn coutn ctopn phi phib reset vmid vdd 0 adc_side
x4 coutp coutn square2 tm icmp2 vdd 0 comparator

* CORE COMMON-MODE LOOPS
* The two ota cells that drive an integrator node share one test signal on their vcm pins,
* which is the reference input of both DDA loops. The node common mode then follows
* H = T/(1+T) with T the summed loop gain, so T = H/(1-H) gives the margin of the pair.

* SUPPLIES AND BIAS
vss vss 0 0
vc4 code4 0 {vdd}
vc3 code3 0 {vdd}
vc2 code2 0 {vdd}
vc1 code1 0 {vdd}
vc0 code0 0 {vdd}
xbias code4 code3 code2 code1 code0 bn bp cn cp vcm ibuf icmp vdd vss bias
vibuf vdd ibuf 0
vicmp vdd icmp 0
ecopy vcmc 0 vcm 0 1
vtest vcmt vcmc dc 0 ac 1

* NODE A, DRIVEN BY G_IN AND G_FB, SENSED BY G_FWD
xgin vcm vcm ap an code4 code3 code2 code1 code0 vss vcmt bn bp cn cp vdd vss ota
xgfb vcm vcm an ap code4 code3 code2 code1 code0 vss vcmt bn bp cn cp vdd vss ota
xgfwd ap an afp afn code4 code3 code2 code1 code0 vss vcm bn bp cn cp vdd vss ota
cafp afp afn 6p

* NODE B, DRIVEN BY G_FWD AND G_D, SENSED BY G_FB AND G_D
xgf2 vcm vcm bp2 bn2 code4 code3 code2 code1 code0 vss vcmt bn bp cn cp vdd vss ota
xgd bn2 bp2 bp2 bn2 code4 code3 code2 code1 code0 vss vcmt bn bp cn cp vdd vss ota
xsfb bn2 bp2 sfp sfn code4 code3 code2 code1 code0 vss vcm bn bp cn cp vdd vss ota
rsrc xin vcm 5k
csfp sfp sfn 10p

* The capacitor bank carries both nodes, with the two feed-in sides joined at the source.
xcap ap an bp2 bn2 xin xin vss capbank

.control
set num_threads=1
ac dec 50 100 1g

let tdm = (v(outp)-v(outn))/(1-(v(outp)-v(outn)))
let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
meas ac fu_dm when tdm_db=0
meas ac phase_dm find tdm_deg at=fu_dm
let pm_dm = 180+phase_dm
let fu_dm_mhz = fu_dm/1e6

let hcm = (v(coutp)+v(coutn))/2
let tcm = hcm/(1-hcm)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac fu_cm when tcm_db=0
meas ac phase_cm find tcm_deg at=fu_cm
let pm_cm = 180+phase_cm
let fu_cm_mhz = fu_cm/1e6

echo "pm_buffer_dm_deg = $&pm_dm"
echo "fu_buffer_dm_mhz = $&fu_dm_mhz"
echo "pm_buffer_cm_deg = $&pm_cm"
echo "fu_buffer_cm_mhz = $&fu_cm_mhz"

set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
set pmmin = 180
foreach code 31 0
  let lev = $vsup*($code/31)
  alter vc4 dc = $&lev
  alter vc3 dc = $&lev
  alter vc2 dc = $&lev
  alter vc1 dc = $&lev
  alter vc0 dc = $&lev
  ac dec 40 1e3 1e9
  let ha = (v(ap)+v(an))/2/v(vcmt,vcmc)
  let hb = (v(bp2)+v(bn2))/2/v(vcmt,vcmc)
  let ta = ha/(1-ha)
  let tb = hb/(1-hb)
  let ma = db(ta)
  let mb = db(tb)
  let pa = 180+180/pi*cph(ta)
  let pb = 180+180/pi*cph(tb)
  let pa = pa-360*floor(pa/360)
  let pb = pb-360*floor(pb/360)
  meas ac fua when ma=0
  meas ac fub when mb=0
  meas ac pma find pa when ma=0
  meas ac pmb find pb when mb=0
  let dca = ma[0]
  let dcb = mb[0]
  echo "code $code node A: T(1k) $&dca dB, unity $&fua Hz, margin $&pma deg"
  echo "code $code node B: T(1k) $&dcb dB, unity $&fub Hz, margin $&pmb deg"
  let worst = pma
  if pmb < pma
    let worst = pmb
  end
  if worst < $pmmin
    set pmmin = "$&worst"
  end
  destroy
end
echo "pm_core_cm_deg = $pmmin"
rusage all
.endc
.end
