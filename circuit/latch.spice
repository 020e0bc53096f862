* Calibration comparator: input swap, sampling switches, StrongARM and set-reset latch
.subckt latch out vcm hold holdb phi1 en swap q vdd vss

* gating
* The switches track only while en is high, so in normal use the hold caps never charge-share
* with OUT. Both switch gates come from one cell each, to keep their edges together.
xen enb en vdd vss sg13g2_inv_1                ; static, one load
xsw swapb swap vdd vss sg13g2_inv_1            ; static, one load
xtn trk holdb enb vdd vss sg13g2_nor2_1        ; NMOS gates of the sampling pair
xtp trkb hold en vdd vss sg13g2_nand2_1        ; PMOS gates of the sampling pair
xck clkc phi1 en vdd vss sg13g2_and2_2         ; StrongARM clock, tail and four reset gates

* input swap
* Placed ahead of the sampling switches so the swapped search also cancels their injection.
xs1n out swapb sa vss sg13_lv_nmos w=1u l=0.13u  ; OUT to side a, static
xs1p out swap sa vdd sg13_lv_pmos w=2u l=0.13u   ; PMOS twice as wide for equal drive
xs2n vcm swapb sb vss sg13_lv_nmos w=1u l=0.13u  ; VCM to side b, static
xs2p vcm swap sb vdd sg13_lv_pmos w=2u l=0.13u   ; PMOS twice as wide for equal drive
xs3n vcm swap sa vss sg13_lv_nmos w=1u l=0.13u   ; VCM to side a when swapped
xs3p vcm swapb sa vdd sg13_lv_pmos w=2u l=0.13u  ; PMOS twice as wide for equal drive
xs4n out swap sb vss sg13_lv_nmos w=1u l=0.13u   ; OUT to side b when swapped
xs4p out swapb sb vdd sg13_lv_pmos w=2u l=0.13u  ; PMOS twice as wide for equal drive

* sampling switches and hold caps
xhan sa trk ha vss sg13_lv_nmos w=1u l=0.13u   ; tracks in phi2 while en is high
xhap sa trkb ha vdd sg13_lv_pmos w=2u l=0.13u  ; PMOS twice as wide for equal drive
xhbn sb trk hb vss sg13_lv_nmos w=1u l=0.13u   ; matched to side a
xhbp sb trkb hb vdd sg13_lv_pmos w=2u l=0.13u  ; matched to side a
xca ha vss cap_cmim w=5.8u l=5.8u              ; 50 fF, light on OUT
xcb hb vss cap_cmim w=5.8u l=5.8u              ; matched to side a

* StrongARM
xm1 p ha tail vss sg13_lv_nmos w=6u l=2.5u ng=2  ; 15 um2 for 1.5 mV offset sigma
xm2 n hb tail vss sg13_lv_nmos w=6u l=2.5u ng=2  ; matched to xm1
xm0 tail clkc vss vss sg13_lv_nmos w=4u l=0.13u  ; tail switch, wide to pull the pair's sources low
xm3 xo yo p vss sg13_lv_nmos w=2u l=0.3u         ; regenerating pair, longer for matching
xm4 yo xo n vss sg13_lv_nmos w=2u l=0.3u         ; matched to xm3
xm5 xo yo vdd vdd sg13_lv_pmos w=2u l=0.3u       ; regenerating pair, longer for matching
xm6 yo xo vdd vdd sg13_lv_pmos w=2u l=0.3u       ; matched to xm5
xr1 xo clkc vdd vdd sg13_lv_pmos w=1u l=0.13u    ; reset
xr2 yo clkc vdd vdd sg13_lv_pmos w=1u l=0.13u    ; reset
xr3 p clkc vdd vdd sg13_lv_pmos w=1u l=0.13u     ; reset, clears the pair's drains
xr4 n clkc vdd vdd sg13_lv_pmos w=1u l=0.13u     ; reset, clears the pair's drains

* set-reset latch
* xo and yo each drive one buffer and nothing else. Driving the set-reset gates directly gave
* the side that had to toggle a larger Miller load, so the latch repeated its last decision.
xbx xs xo vdd vss sg13g2_buf_1                 ; set, low when ha is above hb
xby xr yo vdd vss sg13g2_buf_1                 ; reset, matched to xbx
xl1 qi xs qn vdd vss sg13g2_nand2_1            ; q side
xl2 qn xr qi vdd vss sg13g2_nand2_1            ; complement side, holds while both inputs are high
xq q qi vdd vss sg13g2_buf_1                   ; full-swing output to the logic
.ends latch
