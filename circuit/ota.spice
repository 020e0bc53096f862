* Two-stage Miller OTA: NMOS pair folded into a cascoded NMOS mirror, NMOS second stage, triode-MOS nulling resistor
.subckt ota inp inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd vss

* input pair and tail
xm1 trima inn tail vss sg13_lv_nmos w=32u l=0.75u ng=4 ; gm1 0.55 mS at gm/ID 20, 27 uA a side
xm2 trimb inp tail vss sg13_lv_nmos w=32u l=0.75u ng=4 ; matches xm1
xm5 tail vbn vss vss sg13_lv_nmos w=20u l=1u ng=20 ; 54 uA tail, long for output resistance

* folding sources, gates referred to VDD, trim nodes at their drains
xm3 trima vbpf vdd vdd sg13_lv_pmos w=45u l=2u ng=9 ; 45 uA at gm/ID 8, low gm for noise
xm4 trimb vbpf vdd vdd sg13_lv_pmos w=45u l=2u ng=9 ; matches xm3
xm3c d1 vbpc trima vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; folding cascode, 18 uA
xm4c n1 vbpc trimb vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; matches xm3c

* cascoded NMOS mirror, diode on the X side
xm9 m9 d1 vss vss sg13_lv_nmos w=9u l=1u ng=1 ; 18 uA at gm/ID 14, short so the mirror pole sits far above GBW
xm10 m10 d1 vss vss sg13_lv_nmos w=9u l=1u ng=1 ; matches xm9
xm9c d1 vbcn m9 vss sg13_lv_nmos w=12u l=0.5u ng=2 ; mirror cascode at gm/ID 18, low Vdsat under node 1
xm10c n1 vbcn m10 vss sg13_lv_nmos w=12u l=0.5u ng=2 ; matches xm9c

* second stage: NMOS driver, PMOS source referred to VDD
xm6 out n1 vss vss sg13_lv_nmos w=16u l=1u ng=16 ; 90 uA at gm/ID 8.8 in 1 um fingers like xn9, Vgs6 lets the mirror cascode stay saturated
xm7 out vbp vdd vdd sg13_lv_pmos w=120u l=1u ng=24 ; 90 uA at gm/ID 12, saturated with OUT at 0.9 V and 1.08 V

* compensation
xmz n1 vrz nz vss sg13_lv_nmos w=8u l=1u ng=2 ; triode Rz, two fingers of xnz, 3.6 to 5.1 over gm6, zero near p2
xcc nz out cap_cmim w=34.6u l=34.6u ; 1.8 pF, GBW 48 MHz at tt
.ends ota
