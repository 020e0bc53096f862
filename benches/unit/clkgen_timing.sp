Clock generator phase timing

.include ../../circuit/clkgen.spice

.param tper=2u
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 100n 1n 1n {tper/2-1n} {tper})

Xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b hold holdb vdd 0 clkgen

* switch gate loads, the PMOS side of S2 makes phi2b the heaviest
C1 phi1 0 200f
C2 phi1b 0 200f
C3 phi1e 0 150f
C4 phi1eb 0 150f
C5 phi2 0 200f
C6 phi2b 0 300f
C7 hold 0 50f
C8 holdb 0 50f

.options method=gear
.tran 0.5n 2.15u 0 0.5n

.control
set num_threads=1
run
let half = {vdd}/2
let low = {vdd}/10
meas tran t_e_fall when v(phi1e)=half fall=1 td=1.1u
meas tran t_eb_rise when v(phi1eb)=half rise=1 td=1.1u
meas tran t_1_fall when v(phi1)=half fall=1 td=1.1u
meas tran t_1b_rise when v(phi1b)=half rise=1 td=1.1u
meas tran t_h_rise when v(hold)=half rise=1 td=1.1u
meas tran t_2_rise when v(phi2)=half rise=1 td=1.1u
meas tran t_2b_fall when v(phi2b)=half fall=1 td=1.1u
meas tran t_h_fall when v(hold)=half fall=1 td=2.05u
meas tran t_hb_rise when v(holdb)=half rise=1 td=2.05u
meas tran t_2_fall when v(phi2)=half fall=1 td=2.05u
meas tran t_2b_rise when v(phi2b)=half rise=1 td=2.05u
meas tran t_e_rise when v(phi1e)=half rise=1 td=2.05u
meas tran t_eb_fall when v(phi1eb)=half fall=1 td=2.05u
meas tran t_1_rise when v(phi1)=half rise=1 td=2.05u
meas tran t_e_rise_start when v(phi1e)=low rise=1 td=2.05u
meas tran t_1_fall_end when v(phi1)=low fall=1 td=1.1u
meas tran t_2_rise_start when v(phi2)=low rise=1 td=1.1u
meas tran t_2_fall_end when v(phi2)=low fall=1 td=2.05u
meas tran t_1b_fall when v(phi1b)=half fall=1 td=2.05u
let lead_e_ns = (t_1_fall - t_e_fall) * 1e9
let gap_12_ns = (t_2_rise - t_1_fall) * 1e9
let gap_1h_ns = (t_h_rise - t_1_fall) * 1e9
let lead_h_ns = (t_2_fall - t_h_fall) * 1e9
let gap_2e_ns = (t_e_rise - t_2_fall) * 1e9
let gap_21_ns = (t_1_rise - t_2_fall) * 1e9
let gap_12_strict_ns = (t_2_rise_start - t_1_fall_end) * 1e9
let gap_2e_strict_ns = (t_e_rise_start - t_2_fall_end) * 1e9
let skew_e_fall_ps = (t_eb_rise - t_e_fall) * 1e12
let skew_e_rise_ps = (t_eb_fall - t_e_rise) * 1e12
let skew_1_fall_ps = (t_1b_rise - t_1_fall) * 1e12
let skew_1_rise_ps = (t_1b_fall - t_1_rise) * 1e12
let skew_2_rise_ps = (t_2b_fall - t_2_rise) * 1e12
let skew_2_fall_ps = (t_2b_rise - t_2_fall) * 1e12
let skew_h_fall_ps = (t_hb_rise - t_h_fall) * 1e12
echo "lead_e_ns = $&lead_e_ns"
echo "gap_12_ns = $&gap_12_ns"
echo "gap_1h_ns = $&gap_1h_ns"
echo "lead_h_ns = $&lead_h_ns"
echo "gap_2e_ns = $&gap_2e_ns"
echo "gap_21_ns = $&gap_21_ns"
echo "gap_12_strict_ns = $&gap_12_strict_ns"
echo "gap_2e_strict_ns = $&gap_2e_strict_ns"
echo "skew_e_fall_ps = $&skew_e_fall_ps"
echo "skew_e_rise_ps = $&skew_e_rise_ps"
echo "skew_1_fall_ps = $&skew_1_fall_ps"
echo "skew_1_rise_ps = $&skew_1_rise_ps"
echo "skew_2_rise_ps = $&skew_2_rise_ps"
echo "skew_2_fall_ps = $&skew_2_fall_ps"
echo "skew_h_fall_ps = $&skew_h_fall_ps"
.endc
.end
