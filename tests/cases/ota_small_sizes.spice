* OTA with the sizes that sizing/ota_sizing.py picks from tests/cases/gmid_small
.subckt ota inp inn out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd vss
xm1 trima inn tail vss sg13_lv_nmos w=32u l=0.75u ng=4
xm2 trimb inp tail vss sg13_lv_nmos w=32u l=0.75u ng=4
xm5 tail vbn vss vss sg13_lv_nmos w=21u l=1u ng=21
xm3 trima vbpf vdd vdd sg13_lv_pmos w=36u l=2u ng=9
xm4 trimb vbpf vdd vdd sg13_lv_pmos w=36u l=2u ng=9
xm3c d1 vbpc trima vdd sg13_lv_pmos w=24u l=0.5u ng=4 ; cascode
xm4c n1 vbpc trimb vdd sg13_lv_pmos w=24u l=0.5u ng=4
xm9 m9 d1 vss vss sg13_lv_nmos w=3.5u l=1u ng=1
xm10 m10 d1 vss vss sg13_lv_nmos w=3.5u l=1u ng=1
xm9c d1 vbcn m9 vss sg13_lv_nmos w=6u l=0.5u ng=2
xm10c n1 vbcn m10 vss sg13_lv_nmos w=6u l=0.5u ng=2
xm6 out n1 vss vss sg13_lv_nmos w=16u l=1u ng=16
xm7 out vbp vdd vdd sg13_lv_pmos w=120u l=1u ng=24
xmz n1 vrz nz vss sg13_lv_nmos w=8u l=1u ng=2
xcc nz out cap_cmim w=34.6u l=34.6u
.ends ota
