* Range switches for the three extra feedback units on each side
.subckt range rjoin rjoinb rhold rholdb x xe cfo cfoe y ye vx vcm vdd vss

* gain 4: extra units joined to the main ones
Xjx x xe rjoin rjoinb vdd vss tgate wn=1u wp=4u l=0.13u ; PMOS-heavy at VX, 1.6 kOhm with 0.6 pF stays far above the loop speed
Xjy y ye rjoin rjoinb vdd vss tgate wn=1u wp=4u l=0.13u ; matches the X side
Xjc cfo cfoe rjoin rjoinb vdd vss tgate wn=9u wp=12u l=0.13u ; in series with S5 across the OUT swing, three quarters of S5

* gain 16: idle plates held
Xhx xe vx rhold rholdb vdd vss tgate wn=1u wp=2u l=0.13u ; holds a plate at VX, no current flows
Xhy ye vx rhold rholdb vdd vss tgate wn=1u wp=2u l=0.13u ; matches the X side
Xhc cfoe vcm rhold rholdb vdd vss tgate wn=1u wp=2u l=0.13u ; holds a plate at VCM, no current flows
.ends range
