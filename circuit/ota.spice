* Two-stage Miller OTA, cascoded NMOS input pair, cascoded PMOS load, triode-MOS nulling resistor
.subckt ota inp inn out trima trimb vbn vbnc vbpc vrz vbcn vdd vss

* input pair, its cascodes and tail
xm1 c1 inn tail vss sg13_lv_nmos w=32u l=0.75u ng=4 ; gm1 0.55 mS at gm/ID 20, 27 uA a side
xm2 c2 inp tail vss sg13_lv_nmos w=32u l=0.75u ng=4 ; matches xm1
xm1c d1 vbcn c1 vss sg13_lv_nmos w=32u l=0.5u ng=4 ; cascode for A0, weak inversion to need little headroom
xm2c n1 vbcn c2 vss sg13_lv_nmos w=32u l=0.5u ng=4 ; matches xm1c
xm5 tail vbn vss vss sg13_lv_nmos w=20u l=1u ng=20 ; 54 uA tail, long for output resistance

* cascoded PMOS mirror load, trim nodes at the cascode sources
xm3 trima d1 vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3 ; mirror load
xm4 trimb d1 vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3 ; matches xm3
xm3c d1 vbpc trima vdd sg13_lv_pmos w=27u l=0.5u ng=3 ; cascode for A0, source is the trim node
xm4c n1 vbpc trimb vdd sg13_lv_pmos w=27u l=0.5u ng=3 ; matches xm3c

* second stage and cascoded sink
xm6 out n1 vdd vdd sg13_lv_pmos w=90u l=0.5u ng=10 ; p2 at 38 MHz with 1 pF, gm/ID 14 at tt (sizing script)
xm7c out vbnc n7 vss sg13_lv_nmos w=20u l=0.5u ng=4 ; cascode for A0
xm7 n7 vbn vss vss sg13_lv_nmos w=38u l=1u ng=38 ; second-stage sink, from the tail master

* compensation
xmz n1 vrz nz vss sg13_lv_nmos w=64u l=0.25u ng=8 ; triode Rz of 2.5 kOhm, zero at 48 MHz near p2
xcc nz out cap_cmim w=34.6u l=34.6u ; 1.8 pF, GBW 49 MHz at tt and 39 MHz at ss_hot (sizing script)
.ends ota
