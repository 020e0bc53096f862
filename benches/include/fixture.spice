* Cutazi bench fixture: references, source impedances, clock, reset, trim load and load, without the IP

* references
Vcm vcm_source 0 0.6
Rcm vcm_source vcm 100
Cvcm vcm 0 10p ; VCM decoupling beside the 100 Ohm source, as on the die and board
Ibias 0 ibias 10u

* inputs through the source impedance
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* clock, high is phi1
.include clock.spice
Xclk clk 0 clock high={vdd}

* reset, then the trim code loaded through TRIM_IN
Vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})
Vtload trim_load 0 pwl(0 0 0.3u 0 0.301u {vdd} 2.8u {vdd} 2.801u 0)
Vti0 trim_in0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Vti1 trim_in1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vti2 trim_in2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vti3 trim_in3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vti4 trim_in4 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
Vti5 trim_in5 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}

* load
Cload out 0 1p
