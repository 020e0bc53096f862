Bias and OTA start-up with VDD ramps of 1 us and 10 us
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

.param tramp=1u
vdd vdd 0 pwl 0 0 {tramp} {vdd}
iref vdd ibias pwl 0 0 {tramp} 10u
vcm vcm 0 0.6
xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
rdac idac 0 60k
xota vx inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd 0 ota
rs3 out inn 400
cload out 0 1p

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(vx) v(idac) v(out) v(vbn) v(vbpc) v(vrz) vdd#branch
foreach ramp 1u 10u
  alterparam tramp=$ramp
  reset
  tran 5n 60u uic
  let supply = -i(vdd)
  let tcheck = $ramp + 10u
  meas tran supply_check find supply at=$&tcheck
  meas tran supply_final find supply at=60u
  meas tran idac_check find v(idac) at=$&tcheck
  meas tran idac_final find v(idac) at=60u
  meas tran vx_check find v(vx) at=$&tcheck
  meas tran vx_final find v(vx) at=60u
  meas tran vbn_check find v(vbn) at=$&tcheck
  meas tran vbn_final find v(vbn) at=60u
  meas tran vrz_check find v(vrz) at=$&tcheck
  meas tran vrz_final find v(vrz) at=60u
  meas tran out_check find v(out) at=$&tcheck
  meas tran out_final find v(out) at=60u
  let ratios = vector(3)
  let ratios[0] = supply_check/supply_final
  let ratios[1] = idac_check/idac_final
  let ratios[2] = vx_check/vx_final
  let startup_worst_ratio = vecmin(ratios)
  let moves = vector(3)
  let moves[0] = abs(vbn_check - vbn_final)
  let moves[1] = abs(vrz_check - vrz_final)
  let moves[2] = abs(out_check - out_final)
  let startup_worst_move_mv = vecmax(moves)*1e3
  echo ramp $ramp
  print startup_worst_ratio startup_worst_move_mv
end
.endc
.end
