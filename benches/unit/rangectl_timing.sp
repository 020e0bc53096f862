Range line drive against the clock phases, both range changes

.include ../../circuit/clkgen.spice
.include ../../circuit/rangectl.spice
.include ../../circuit/tgate.spice
.include ../../circuit/range.spice
.include ../include/clock.spice

Vdd vdd 0 {vdd}
Xclock clk 0 clock high={vdd}

* g16 moves with the rising CLK edge that registers it, to gain 4 at 2.5 us and back at 6.5 us
Vg16 g16 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 6.5u 0 6.501u {vdd})

Xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b hold holdb vdd 0 clkgen
Xrctl g16 phi1 rjoin rjoinb rhold rholdb vdd 0 rangectl

* the range switches as the load, plates at their operating levels
Xrange rjoin rjoinb rhold rholdb x xe cfo cfoe y ye vx vcm vdd 0 range
Vx x 0 0.8
Vy y 0 0.8
Vvx vx 0 0.6
Vcfo cfo 0 0.6
Vvcm vcm 0 0.6
Cxe xe 0 600f
Cye ye 0 600f
Ccfoe cfoe 0 600f

* the clock phases' other loads, as in the clock generator's own bench
C1 phi1 0 200f
C2 phi1b 0 200f
C3 phi1e 0 150f
C4 phi1eb 0 150f
C5 phi2 0 200f
C6 phi2b 0 300f
C7 hold 0 50f
C8 holdb 0 50f

.control
set num_threads=1
tran 0.1n 7.6u 0 0.5n
let high = {vdd}*0.9
let low = {vdd}*0.1

* to gain 4: the hold pair opens, then the join pair closes, all after phi2 has fallen
meas tran t2_low_a when v(phi2)=low fall=1 td=2.4u
meas tran hold_moves when v(rhold)=high fall=1 td=2.4u
meas tran holdb_moves when v(rholdb)=low rise=1 td=2.4u
meas tran hold_off when v(rhold)=low fall=1 td=2.4u
meas tran holdb_off when v(rholdb)=high rise=1 td=2.4u
meas tran join_on when v(rjoin)=low rise=1 td=2.4u
meas tran joinb_on when v(rjoinb)=high fall=1 td=2.4u

* to gain 16: the join pair opens, then the hold pair closes
meas tran t2_low_b when v(phi2)=low fall=1 td=6.4u
meas tran join_moves when v(rjoin)=high fall=1 td=6.4u
meas tran joinb_moves when v(rjoinb)=low rise=1 td=6.4u
meas tran join_off when v(rjoin)=low fall=1 td=6.4u
meas tran joinb_off when v(rjoinb)=high rise=1 td=6.4u
meas tran hold_on when v(rhold)=low rise=1 td=6.4u
meas tran holdb_on when v(rholdb)=high fall=1 td=6.4u

* first and last of each pair, as a - (a - b) (a > b) and a + (b - a) (b > a)
let hold_first = hold_moves - (hold_moves - holdb_moves) * (hold_moves gt holdb_moves)
let hold_last = hold_off + (holdb_off - hold_off) * (holdb_off gt hold_off)
let join_first = join_on - (join_on - joinb_on) * (join_on gt joinb_on)
let g4_after_phi2_low_ns = (hold_first - t2_low_a) * 1e9
let g4_break_before_make_ns = (join_first - hold_last) * 1e9
let join_first_move = join_moves - (join_moves - joinb_moves) * (join_moves gt joinb_moves)
let join_last = join_off + (joinb_off - join_off) * (joinb_off gt join_off)
let hold_first_on = hold_on - (hold_on - holdb_on) * (hold_on gt holdb_on)
let g16_after_phi2_low_ns = (join_first_move - t2_low_b) * 1e9
let g16_break_before_make_ns = (hold_first_on - join_last) * 1e9
print g4_after_phi2_low_ns g4_break_before_make_ns g16_after_phi2_low_ns g16_break_before_make_ns
.endc
.end
