* Input sampling switches with the calibration short
.subckt inswitch inp inn botp botn phi1 phi1b phi2 phi2b cal vdd vss

* phase gating
Xcalb calb cal vdd vss sg13g2_inv_1 ; static level
Xgpe enp phi1b cal vdd vss sg13g2_nor2_2 ; S1p from INP, phi1 with cal low
Xgpb enpb phi1 calb vdd vss sg13g2_nand2_2 ; its complement at the same level
Xgse ens phi1b calb vdd vss sg13g2_nor2_2 ; S1p from INN, phi1 with cal high
Xgsb ensb phi1 cal vdd vss sg13g2_nand2_2 ; its complement at the same level

* S1n takes the same cells as S1p with their free input tied off, so both plates are sampled at one instant.
Xgne enn phi1b vss vdd vss sg13g2_nor2_2 ; S1n, phi1
Xgnb ennb phi1 vdd vdd vss sg13g2_nand2_2 ; its complement at the same level

* sampling switches
XS1p inp botp enp enpb vdd vss tgate wn=30u wp=40u l=0.13u ; 1.45 kOhm worst, ss_cold near 0.57 V
XS1s inn botp ens ensb vdd vss tgate wn=30u wp=40u l=0.13u ; input short, matches S1p so the plate sees the same load
XS1n inn botn enn ennb vdd vss tgate wn=30u wp=40u l=0.13u ; matches S1p

* plate join
XS2 botp botn phi2 phi2b vdd vss tgate wn=40u wp=60u l=0.13u ; 1 kOhm worst, in series with Cs/2 in the amplify loop

* common-mode anchor for the joined plates
* The joined plates float in phi2, so with only their own parasitics X and Y followed OUT by about a
* quarter of its step and pushed the cascoded input device toward triode at ss_hot. 0.25 pF a plate
* trims that swing at a small cost in sampled noise. Its common-mode charge cancels between X and Y.
XCbp botp vss cap_cmim w=12.9u l=12.9u ; 0.25 pF
XCbn botn vss cap_cmim w=12.9u l=12.9u ; matches XCbp
.ends inswitch
