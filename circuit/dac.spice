* Six-bit steering trim DAC with a gm-tracking unit current
.subckt dac t0 t1 t2 t3 t4 t5 phi2 phi2b idac outa outb vdd vss

* replica of the OTA input device
* The replicas run at the input pair's density (0.75 uA/um at L = 0.75 um) in fingers of one width,
* because a wide finger against narrow ones left the step 4 % off over temperature.
xr1 idac rm vss rppd w=0.5u l=9.6u       ; 25 mV at 5 uA, half the unbalance
xr2 rm rd vss rppd w=0.5u l=9.6u         ; 25 mV at 5 uA, the other half
xm1 rd rm vss vss sg13_lv_nmos w=6.67u l=0.75u ng=10 ; 5 uA at the input pair's density
xm2 pa idac vss vss sg13_lv_nmos w=1.33u l=0.75u ng=2 ; one fifth of xm1, gate 25 mV above it
xm3 pb rd vss vss sg13_lv_nmos w=1.33u l=0.75u ng=2   ; one fifth of xm1, gate 25 mV below it

* difference current
* The subtraction is made at pa so that xm2 and xm3 both have their drains a PMOS gate-source
* voltage below VDD. The difference then leaves through xp2 into the low reference diode.
xp3 pb pb vdd vdd sg13_lv_pmos w=2u l=4u           ; takes xm3
xp4 pa pb vdd vdd sg13_lv_pmos w=2u l=4u           ; returns xm3's current into pa
xp1 pa pa vdd vdd sg13_lv_pmos w=4u l=4u ng=2      ; carries xm2 minus xm3, long for a close copy
xp2 diff pa vdd vdd sg13_lv_pmos w=2u l=4u         ; half of the difference into the reference

* unit reference
* The unit cells sit deep in weak inversion, where a drain moved from 0.25 to 0.5 V changes the
* current by 13 % at 105 C. Every cell and the reference are cascoded from the idac node, and a
* follower lifts the reference drain above its own gate to keep that cascode out of triode.
xmr rmid gref vss vss sg13_lv_nmos w=69u l=8u ng=69 ; 69 unit cells, sets 9 nA a unit
xmrc diff idac rmid vss sg13_lv_nmos w=69u l=1u ng=69 ; cascode like the cells'
xmf vdd diff gref vss sg13_lv_nmos w=0.5u l=4u     ; follower, long for a high gate-source voltage
xmb gref rm vss vss sg13_lv_nmos w=6.67u l=0.75u ng=10 ; 5 uA load for the follower, a copy of xm1

* reference loop compensation
* diff, the follower and gref form a loop whose crossover sat far above the pole of the 4 pF of
* cell gates on gref, and it relaxed at about 2 MHz in phi2. The gate capacitor makes diff dominant.
xcd vss diff vss vss sg13_lv_nmos w=24u l=12u ng=2 ; about 4 pF, crossover a third of the gref pole at ff_cold

* current cells, steering and dump
* Each bit is 2^k unit cells of 1 um by 8 um under a cascode of 1 um by 1 um a unit. Every finger
* of the cells and the reference is 1 um wide, because mixed finger widths cost 8 % of ratio.

* bit 0
xc0 m0 gref vss vss sg13_lv_nmos w=1u l=8u ng=1 ; one unit cell
xk0 c0 idac m0 vss sg13_lv_nmos w=1u l=1u ng=1 ; cascode, 1 unit
xd0 vdd phi2b c0 vss sg13_lv_nmos w=0.5u l=0.13u   ; dump to VDD in phi1
xs0 s0 phi2 c0 vss sg13_lv_nmos w=0.5u l=0.13u   ; on in phi2 only
xa0 outa t0 s0 vss sg13_lv_nmos w=0.5u l=0.13u   ; bit high to outa
xb0 outb tb0 s0 vss sg13_lv_nmos w=0.5u l=0.13u  ; bit low to outb
xi0 tb0 t0 vdd vss sg13g2_inv_1                   ; complement for the outb switch

* bit 1
xc1 m1 gref vss vss sg13_lv_nmos w=2u l=8u ng=2 ; 2 unit cells
xk1 c1 idac m1 vss sg13_lv_nmos w=2u l=1u ng=2 ; cascode, 2 units
xd1 vdd phi2b c1 vss sg13_lv_nmos w=0.5u l=0.13u   ; dump to VDD in phi1
xs1 s1 phi2 c1 vss sg13_lv_nmos w=0.5u l=0.13u   ; on in phi2 only
xa1 outa t1 s1 vss sg13_lv_nmos w=0.5u l=0.13u   ; bit high to outa
xb1 outb tb1 s1 vss sg13_lv_nmos w=0.5u l=0.13u  ; bit low to outb
xi1 tb1 t1 vdd vss sg13g2_inv_1                   ; complement for the outb switch

* bit 2
xc2 m2 gref vss vss sg13_lv_nmos w=4u l=8u ng=4 ; 4 unit cells
xk2 c2 idac m2 vss sg13_lv_nmos w=4u l=1u ng=4 ; cascode, 4 units
xd2 vdd phi2b c2 vss sg13_lv_nmos w=0.5u l=0.13u   ; dump to VDD in phi1
xs2 s2 phi2 c2 vss sg13_lv_nmos w=0.5u l=0.13u   ; on in phi2 only
xa2 outa t2 s2 vss sg13_lv_nmos w=0.5u l=0.13u   ; bit high to outa
xb2 outb tb2 s2 vss sg13_lv_nmos w=0.5u l=0.13u  ; bit low to outb
xi2 tb2 t2 vdd vss sg13g2_inv_1                   ; complement for the outb switch

* bit 3
xc3 m3 gref vss vss sg13_lv_nmos w=8u l=8u ng=8 ; 8 unit cells
xk3 c3 idac m3 vss sg13_lv_nmos w=8u l=1u ng=8 ; cascode, 8 units
xd3 vdd phi2b c3 vss sg13_lv_nmos w=0.5u l=0.13u   ; dump to VDD in phi1
xs3 s3 phi2 c3 vss sg13_lv_nmos w=0.5u l=0.13u   ; on in phi2 only
xa3 outa t3 s3 vss sg13_lv_nmos w=0.5u l=0.13u   ; bit high to outa
xb3 outb tb3 s3 vss sg13_lv_nmos w=0.5u l=0.13u  ; bit low to outb
xi3 tb3 t3 vdd vss sg13g2_inv_1                   ; complement for the outb switch

* bit 4
xc4 m4 gref vss vss sg13_lv_nmos w=16u l=8u ng=16 ; 16 unit cells
xk4 c4 idac m4 vss sg13_lv_nmos w=16u l=1u ng=16 ; cascode, 16 units
xd4 vdd phi2b c4 vss sg13_lv_nmos w=1.0u l=0.13u   ; dump to VDD in phi1
xs4 s4 phi2 c4 vss sg13_lv_nmos w=1.0u l=0.13u   ; on in phi2 only
xa4 outa t4 s4 vss sg13_lv_nmos w=1.0u l=0.13u   ; bit high to outa
xb4 outb tb4 s4 vss sg13_lv_nmos w=1.0u l=0.13u  ; bit low to outb
xi4 tb4 t4 vdd vss sg13g2_inv_1                   ; complement for the outb switch

* bit 5
xc5 m5 gref vss vss sg13_lv_nmos w=32u l=8u ng=32 ; 32 unit cells
xk5 c5 idac m5 vss sg13_lv_nmos w=32u l=1u ng=32 ; cascode, 32 units
xd5 vdd phi2b c5 vss sg13_lv_nmos w=1.0u l=0.13u   ; dump to VDD in phi1
xs5 s5 phi2 c5 vss sg13_lv_nmos w=1.0u l=0.13u   ; on in phi2 only
xa5 outa t5 s5 vss sg13_lv_nmos w=1.0u l=0.13u   ; bit high to outa
xb5 outb tb5 s5 vss sg13_lv_nmos w=1.0u l=0.13u  ; bit low to outb
xi5 tb5 t5 vdd vss sg13g2_inv_1                   ; complement for the outb switch
.ends dac
