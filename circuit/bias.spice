* Bias tree: cascoded NMOS mirrors from IBIAS, VX, the pair's cascode gate, Rz gate replica, DAC reference
.subckt bias ibias vcm vx idac vbn vbnc vbpc vrz vbcn vdd vss

* input reference, wide-swing cascode
xn1c ibias vbnc n1s vss sg13_lv_nmos w=2u l=0.5u ng=2 ; cascode
xn1 n1s ibias vss vss sg13_lv_nmos w=2u l=1u ng=2 ; 10 uA reference, L of the tail

* NMOS cascode gate
xpnc vbnc vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ; 2.25 uA into the cascode diode
xnc vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=6u ng=1 ; long diode for the cascode gate

* PMOS mirror gate, uncascoded so that vbnc does not depend on itself at start-up
xn2 vbp ibias vss vss sg13_lv_nmos w=0.9u l=1u ng=1 ; 4.5 uA into the PMOS diode
xp2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ; PMOS master of every top-side copy

* OTA tail and sink gate, kept off the IBIAS pin
xp10 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ; feeds the tail and sink master
xn10c vbn vbnc n10s vss sg13_lv_nmos w=2u l=0.5u ng=2 ; cascode like xn1c
xn10 n10s vbn vss vss sg13_lv_nmos w=2u l=1u ng=2 ; master of xm5 and xm7

* PMOS cascode gate
xn3c vbpc vbnc n3s vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; cascode like xn1c
xn3 n3s ibias vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; 2.5 uA into the PMOS cascode diode
xp3 vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=0.9u ng=1 ; weak diode for the PMOS cascode gate

* DAC reference current
xp4 p4 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ; 4.5 uA for the DAC replica
xp4c idac vbpc p4 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; cascode, so the DAC current holds over supply

* VX is VCM behind a kit resistor, so the input pair runs at VCM and VX - VCM is zero.
* A cascoded pair at 1.08 V needs its tail near 0.2 V, because node 1 sits at VDD - Vsg6.
xrx vcm vx vss rppd w=1u l=4u ; about 1 kOhm, stiffer than a follower and carries no DC
xcvx vx vss cap_cmim w=36.5u l=36.5u ; 2 pF, so S3b dumps its charge into a node as stiff as OUT

* cascode gate of the input pair
* vbcn = VCM - Vgs(xvf) + Vsg(xp12), about 0.74 V. It only splits the stack between the tail
* and node 1, so its currents need no cascode.
xvf vdd vcm va vss sg13_lv_nmos w=2u l=1u ng=2 ; NMOS follower on VCM, gate only, at the tail master's density
xva va vbn vss vss sg13_lv_nmos w=2u l=1u ng=2 ; 5 uA sink, a copy of xn10
xp11 vbcn vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ; 2.25 uA, half of xp2
xp12 vss va vbcn vbcn sg13_lv_pmos w=1u l=0.5u ng=1 ; narrow, so its Vsg puts vbcn 0.14 V above VCM

* Rz gate replica: a diode copy of M6 sets the node 1 level, the Rz-type diode sits on it
xp8 vrz vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ; 2.25 uA into the Rz replica diode
xnz vrz vrz n1r vss sg13_lv_nmos w=8u l=0.25u ng=1 ; one finger of xmz, so Rz gm6 is set by ratios
xp9 n1r n1r vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 ; diode like xm6, sets the node 1 level
xn9c n1r vbnc n9s vss sg13_lv_nmos w=1u l=0.5u ng=1 ; cascode like xn1c
xn9 n9s ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 5 uA through the M6 replica
.ends bias
