* Bias tree: cascoded NMOS mirrors from IBIAS, VDD-referred PMOS gates, VX, Rz gate replica, DAC reference
.subckt bias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd vss

* input reference, wide-swing cascode
xn1c ibias vbnc n1s vss sg13_lv_nmos w=2u l=0.5u ng=2 ; cascode
xn1 n1s ibias vss vss sg13_lv_nmos w=2u l=1u ng=2 ; 10 uA reference, L of the tail

* NMOS cascode gate
xpnc vbnc vbp vdd vdd sg13_lv_pmos w=3u l=1u ng=3 ; 2.5 uA into the cascode diode
xnc vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=6u ng=1 ; long diode for the cascode gate

* PMOS mirror gate
* vbp moves with VDD, so an uncascoded feed changed its current with the supply and vbp missed
* VDD by 2 %, which the output source xm7 turned into ripple on OUT. xst starts the tree instead.
xn2c vbp vbnc n2s vss sg13_lv_nmos w=2u l=0.5u ng=2 ; cascode like xn1c
xn2 n2s ibias vss vss sg13_lv_nmos w=2u l=1u ng=2 ; 10 uA into the PMOS diode, a copy of xn1, for a low diode impedance
xp2 vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=12 ; master of the top-side copies and the output source, gm/ID 12

* start-up: with the tree off IBIAS rises and lifts vbnc; in operation vbnc sits above IBIAS
xst vdd ibias vbnc vss sg13_lv_nmos w=0.3u l=1u ng=1 ; Vgs about -0.3 V once vbnc is up, so off

* OTA tail gate
xp10 vbn vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=6 ; 5 uA into the tail master
xn10c vbn vbnc n10s vss sg13_lv_nmos w=2u l=0.5u ng=2 ; cascode like xn1c
xn10 n10s vbn vss vss sg13_lv_nmos w=2u l=1u ng=2 ; master of xm5

* folding source gate
xnf1c vbpf vbnc nf1s vss sg13_lv_nmos w=1u l=0.5u ng=1 ; cascode like xn1c
xnf1 nf1s ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 5 uA into the folding diode
xpf vbpf vbpf vdd vdd sg13_lv_pmos w=5u l=2u ng=1 ; one finger of xm3, so the folding current is a ratio

* mirror cascode gate of the OTA
xpcn vbcn vbp vdd vdd sg13_lv_pmos w=3u l=1u ng=3 ; 2.5 uA into the mirror cascode diode
xncn vbcn vbcn vss vss sg13_lv_nmos w=0.5u l=3u ng=1 ; long diode, puts the mirror 0.2 V above VSS

* PMOS cascode gate
xn3c vbpc vbnc n3s vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; cascode like xn1c
xn3 n3s ibias vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; 2.5 uA into the PMOS cascode diode
xp3 vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ; weak diode for the PMOS cascode gate

* DAC reference current
xp4 p4 vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=6 ; 5 uA for the DAC replica
xp4c idac vbpc p4 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ; cascode, so the DAC current holds over supply

* VX is VCM behind a kit resistor, so the input pair runs at VCM and VX - VCM is zero
xrx vcm vx vss rppd w=1u l=4u ; about 1 kOhm, stiffer than a follower and carries no DC
xcvx vx vss cap_cmim w=36.5u l=36.5u ; 2 pF, so S3b dumps its charge into a node as stiff as OUT

* Rz gate replica: a finger of M6 sets the node 1 level, a finger of Rz sits on it
* Rz sits near weak inversion and follows any error of n1r steeply, so xn9 is a whole 1 um finger
* of M6 at its current. A narrow 0.4 um diode sat 8 to 35 mV above node 1, by process.
xp8 vrz vbp vdd vdd sg13_lv_pmos w=7u l=1u ng=7 ; 5.8 uA, the current of one M6 finger
xnz vrz vrz n1r vss sg13_lv_nmos w=4u l=1u ng=1 ; one finger of xmz, so Rz gm6 is set by ratios
xn9 n1r n1r vss vss sg13_lv_nmos w=1u l=1u ng=1 ; one finger of M6 at its current, sets the node 1 level
.ends bias
