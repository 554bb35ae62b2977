* capbank capacitor ratios at 100 kHz, each node pair driven differentially with the other ports held

* NODE A DRIVEN
Vap1 ap1 0 dc 0 ac 0.5
Van1 an1 0 dc 0 ac 0.5 180
xa ap1 an1 0 0 0 0 0 capbank

* NODE B DRIVEN
Vbp2 bp2 0 dc 0 ac 0.5
Vbn2 bn2 0 dc 0 ac 0.5 180
xb 0 0 bp2 bn2 0 0 0 capbank

* INPUT DRIVEN, NODE B HELD
Vip3 ip3 0 dc 0 ac 0.5
Vin3 in3 0 dc 0 ac 0.5 180
Vbp3 bp3 0 0
Vbn3 bn3 0 0
xx 0 0 bp3 bn3 ip3 in3 0 capbank

* NODE A DRIVEN, NODE B HELD
Vap4 ap4 0 dc 0 ac 0.5
Van4 an4 0 dc 0 ac 0.5 180
Vbp4 bp4 0 0
Vbn4 bn4 0 0
xab ap4 an4 bp4 bn4 0 0 0 capbank

* COMMON MODE OF EACH NODE PAIR
Vap5 ap5 0 dc 0 ac 1
Van5 an5 0 dc 0 ac 1
xac ap5 an5 0 0 0 0 0 capbank
Vbp6 bp6 0 dc 0 ac 1
Vbn6 bn6 0 dc 0 ac 1
xbc 0 0 bp6 bn6 0 0 0 capbank

.control
set num_threads=1
ac lin 1 100k 100k
let w = 2*pi*frequency
let node_a_pf = -imag(i(vap1)-i(van1))/2/w*1e12
let node_b_pf = -imag(i(vbp2)-i(vbn2))/2/w*1e12
let cxd_pf = imag(i(vbp3)-i(vbn3))/2/w*1e12
let cab_ff = imag(i(vbp4)-i(vbn4))/2/w*1e15
let load_ap_ff = -imag(i(vap5))/w*1e15
let load_an_ff = -imag(i(van5))/w*1e15
let load_bp_ff = -imag(i(vbp6))/w*1e15
let load_bn_ff = -imag(i(vbn6))/w*1e15

* The schematic's ratios are unit counts, (84 + 3)/138 and 3/87, since CXd is half a side's six units.
let q_ratio = node_b_pf/node_a_pf
let zero_ratio = cxd_pf/node_b_pf
let q_error_pct = 100*(q_ratio/(87/138)-1)
let zero_error_pct = 100*(zero_ratio/(3/87)-1)

echo "node_a_pf = $&node_a_pf"
echo "node_b_pf = $&node_b_pf"
echo "cxd_pf = $&cxd_pf"
echo "cab_ff = $&cab_ff"
echo "load_ap_ff = $&load_ap_ff"
echo "load_an_ff = $&load_an_ff"
echo "load_bp_ff = $&load_bp_ff"
echo "load_bn_ff = $&load_bn_ff"
echo "q_ratio = $&q_ratio"
echo "zero_ratio = $&zero_ratio"
echo "q_error_pct = $&q_error_pct"
echo "zero_error_pct = $&zero_error_pct"
.endc
.end
