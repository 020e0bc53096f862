S3 charge injection onto the summing node, with and without its dummy

.include ../../circuit/tgate.spice
.include ../../circuit/clkgen.spice

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 20n 1n 1n 979n 2u)
Xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b hold holdb vdd 0 clkgen

* OUT held at the OTA input common mode, three values of VX
Vout out 0 0.8
Vlow low 0 0.75
Vhigh high 0 0.85

* S3 with its half-size dummy, as in the core
XS3 x out phi1e phi1eb vdd 0 tgate wn=16u wp=16u l=0.13u
XD3 x x phi1eb phi1e vdd 0 tgate wn=8u wp=8u l=0.13u
Cx x 0 3.6p

XS3l xl low phi1e phi1eb vdd 0 tgate wn=16u wp=16u l=0.13u
XD3l xl xl phi1eb phi1e vdd 0 tgate wn=8u wp=8u l=0.13u
Cxl xl 0 3.6p

XS3h xh high phi1e phi1eb vdd 0 tgate wn=16u wp=16u l=0.13u
XD3h xh xh phi1eb phi1e vdd 0 tgate wn=8u wp=8u l=0.13u
Cxh xh 0 3.6p

* S3 alone
XS3n xn out phi1e phi1eb vdd 0 tgate wn=16u wp=16u l=0.13u
Cxn xn 0 3.6p

.options method=gear
.tran 0.2n 1.05u 0 0.2n

.control
set num_threads=1
run
let half = {vdd}/2
meas tran t_open when v(phi1e)=half fall=1
let t_before = t_open - 5n
let t_after = t_open + 30n
meas tran vx_before find v(x) at=t_before
meas tran vx_after find v(x) at=t_after
meas tran vxl_before find v(xl) at=t_before
meas tran vxl_after find v(xl) at=t_after
meas tran vxh_before find v(xh) at=t_before
meas tran vxh_after find v(xh) at=t_after
meas tran vxn_before find v(xn) at=t_before
meas tran vxn_after find v(xn) at=t_after

* charge left on 3.6 pF, in fC
let q_dummy_fc = (vx_after - vx_before) * 3.6e3
let q_dummy_vx075_fc = (vxl_after - vxl_before) * 3.6e3
let q_dummy_vx085_fc = (vxh_after - vxh_before) * 3.6e3
let q_alone_fc = (vxn_after - vxn_before) * 3.6e3
print q_dummy_fc q_dummy_vx075_fc q_dummy_vx085_fc q_alone_fc
.endc
.end
