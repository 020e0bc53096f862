OTA and bias operating point in unity feedback
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vcm vcm 0 0.6
xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
vdac idac 0 0.6
xota vx inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd 0 ota
rs3 out inn 400

.control
set num_threads=1
option reltol=1e-4
op
let node1 = v(xota.n1)
let node1_replica = v(xbias.n1r)
let tail = v(xota.tail)
let trim_node = v(trima)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vbpc_v = v(vbpc)
let vrz_v = v(vrz)
let vx_v = v(vx)
let vbcn_v = v(vbcn)
let vds1 = v(trima) - v(xota.tail)
let vds10c = v(xota.n1) - v(xota.m10)

* currents
let i_tail_ua = @n.xota.xm5.nsg13_lv_nmos[ids]*1e6
let i_fold_ua = abs(@n.xota.xm3.nsg13_lv_pmos[ids])*1e6
let i_sink_ua = @n.xota.xm6.nsg13_lv_nmos[ids]*1e6
let i_ota_ua = i_fold_ua + abs(@n.xota.xm4.nsg13_lv_pmos[ids])*1e6 + abs(@n.xota.xm7.nsg13_lv_pmos[ids])*1e6
let i_bias_ua = (-i(vdd))*1e6 - i_ota_ua - i(vdac)*1e6 - 10
let idac_ua = i(vdac)*1e6

let gm1_ms = @n.xota.xm1.nsg13_lv_nmos[gm]*1e3
let gm_id_1 = @n.xota.xm1.nsg13_lv_nmos[gm]/@n.xota.xm1.nsg13_lv_nmos[ids]
let gm_id_3 = @n.xota.xm3.nsg13_lv_pmos[gm]/abs(@n.xota.xm3.nsg13_lv_pmos[ids])
let gm_id_6 = @n.xota.xm6.nsg13_lv_nmos[gm]/@n.xota.xm6.nsg13_lv_nmos[ids]
let gm_id_7 = @n.xota.xm7.nsg13_lv_pmos[gm]/abs(@n.xota.xm7.nsg13_lv_pmos[ids])
let rz_ohm = 1/@n.xota.xmz.nsg13_lv_nmos[gds]
let rz_gm6 = rz_ohm*@n.xota.xm6.nsg13_lv_nmos[gm]
print node1 node1_replica tail trim_node vbn_v vbnc_v vbpc_v vrz_v vx_v vbcn_v vds1 vds10c
print i_tail_ua i_fold_ua i_sink_ua i_ota_ua i_bias_ua idac_ua gm1_ms gm_id_1 gm_id_3 gm_id_6 gm_id_7 rz_ohm rz_gm6
.endc
.end
