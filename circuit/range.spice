* Range switches for the three extra feedback units on each side
.subckt range g16 x xe cfo cfoe y ye vx vcm vdd vss

Xg16b g16b g16 vdd vss sg13g2_inv_1 ; static complement of the registered range bit

* gain 4: extra units joined to the main ones
Xjx x xe g16b g16 vdd vss tgate wn=1u wp=4u l=0.13u ; PMOS-heavy at VX, 1.6 kOhm with 0.6 pF stays far above the loop speed
Xjy y ye g16b g16 vdd vss tgate wn=1u wp=4u l=0.13u ; matches the X side
Xjc cfo cfoe g16b g16 vdd vss tgate wn=9u wp=12u l=0.13u ; in series with S5 across the OUT swing, three quarters of S5

* gain 16: idle plates held
Xhx xe vx g16 g16b vdd vss tgate wn=1u wp=2u l=0.13u ; holds a plate at VX, no current flows
Xhy ye vx g16 g16b vdd vss tgate wn=1u wp=2u l=0.13u ; matches the X side
Xhc cfoe vcm g16 g16b vdd vss tgate wn=1u wp=2u l=0.13u ; holds a plate at VCM, no current flows
.ends range
