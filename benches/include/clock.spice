* Bench clock: 2 us period, high (phi1) from 0.5 us to 1.5 us, 1 ns edges

* Each edge is written as ten 0.1 ns segments, every corner a breakpoint. On a plain linear edge
* the time step grew to 0.4 ns while the clock generator switched, and a failed Newton step there
* could run away to NaN (doc/design_notes.rst, "Time step at the clock edges").
.subckt clock clk vss high=1.2
Vclk clk vss pwl(0 0 0.5u 0
+ 0.5001u {0.1*high} 0.5002u {0.2*high} 0.5003u {0.3*high} 0.5004u {0.4*high} 0.5005u {0.5*high}
+ 0.5006u {0.6*high} 0.5007u {0.7*high} 0.5008u {0.8*high} 0.5009u {0.9*high} 0.5010u {high}
+ 1.5u {high}
+ 1.5001u {0.9*high} 1.5002u {0.8*high} 1.5003u {0.7*high} 1.5004u {0.6*high} 1.5005u {0.5*high}
+ 1.5006u {0.4*high} 1.5007u {0.3*high} 1.5008u {0.2*high} 1.5009u {0.1*high} 1.5010u 0
+ 2.5u 0 r=0.5u)
.ends clock
