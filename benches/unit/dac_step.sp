DAC step at codes 16 and 48 over temperature, with the OTA input device for gm1

.include ../../circuit/dac.spice

vdd vdd 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* two copies, one at code 16 and one at code 48
* The bias block's 5 uA is an ideal source here. Each copy gets its own, so both see it.
ia vdd idac_a 5u
ib vdd idac_b 5u
vta0 ta0 0 0
vta1 ta1 0 0
vta2 ta2 0 0
vta3 ta3 0 0
vta4 ta4 0 {vdd}
vta5 ta5 0 0
vtb0 tb0 0 0
vtb1 tb1 0 0
vtb2 tb2 0 0
vtb3 tb3 0 0
vtb4 tb4 0 {vdd}
vtb5 tb5 0 {vdd}
* outputs at the folding nodes, a Vsd of xm3 below VDD
voaa oaa 0 {vdd-0.3}
voba oba 0 {vdd-0.3}
voab oab 0 {vdd-0.3}
vobb obb 0 {vdd-0.3}
xdaca ta0 ta1 ta2 ta3 ta4 ta5 phi2 phi2b idac_a oaa oba vdd 0 dac
xdacb tb0 tb1 tb2 tb3 tb4 tb5 phi2 phi2b idac_b oab obb vdd 0 dac

* a third copy held in phi1 at code 48, whose outputs should see only leakage
ic vdd idac_c 5u
vphi1 phi1 0 {vdd}
voac oac 0 {vdd-0.3}
vobc obc 0 {vdd-0.3}
xdacc tb0 tb1 tb2 tb3 tb4 tb5 0 phi1 idac_c oac obc vdd 0 dac

* OTA input device at 27 uA, source at the tail, drain at the folding node
* gm1 is taken from two copies with their gates 0.5 mV either side of the biased one.
* The biased device is not a diode, because copies with 0.3 V more drain than a diode read gm1
* 19 % high. A gate servo holds its drain at the copies'. The servo is clamped to the supply;
* unclamped, the operating point settled with the gate at -900 V.
vtail tail 0 0.3
vfold fold 0 {vdd-0.3}
ig vdd dg 27u
xgd dg g tail 0 sg13_lv_nmos w=32u l=0.75u ng=4
bservo g 0 v = max(0, min({vdd}, 1e3*(v(dg) - v(fold))))
egp gp 0 g 0 1
vgp gpp gp 0.5m
vgn gp gnn 0.5m
vdp dp 0 {vdd-0.3}
vdn dn 0 {vdd-0.3}
xgp dp gpp tail 0 sg13_lv_nmos w=32u l=0.75u ng=4
xgn dn gnn tail 0 sg13_lv_nmos w=32u l=0.75u ng=4

.control
set num_threads=1
let step = vector(3)
let uv = vector(3)
let dump = vector(3)
let k = 0
foreach t 0 27 105
  option temp=$t
  op
  let da = i(voab) - i(vobb)
  let db = i(voaa) - i(voba)
  let step[k] = (da - db) / 32
  let gm = (i(vdn) - i(vdp)) / 1m
  let uv[k] = step[k] / gm
  let dump[k] = abs(i(voac)) + abs(i(vobc))
  let ua = i(voaa) + i(voba)
  let vidac = v(idac_a)
  echo "vidac_{$t}c = $&vidac"
  let k = k + 1
end
let nalsb = step * -1e9
let uvlsb = uv * -1e6
let spread = (vecmax(uvlsb) - vecmin(uvlsb)) / uvlsb[1] * 100
let drift = vecmax(abs(uvlsb - uvlsb[1])) / uvlsb[1] * 100
let leak = vecmax(dump) * 1e9
let n0 = nalsb[0]
let n1 = nalsb[1]
let n2 = nalsb[2]
let u0 = uvlsb[0]
let u1 = uvlsb[1]
let u2 = uvlsb[2]
echo "na_per_lsb_0c = $&n0"
echo "na_per_lsb_27c = $&n1"
echo "na_per_lsb_105c = $&n2"
echo "uv_per_lsb_0c = $&u0"
echo "uv_per_lsb_27c = $&u1"
echo "uv_per_lsb_105c = $&u2"
echo "uv_per_lsb_spread_pct = $&spread"
echo "uv_per_lsb_drift_pct = $&drift"
echo "phi1_output_na = $&leak"
.endc
.end
