* Range switch drive: g16 taken over in phi1, break-before-make join and hold lines
.subckt rangectl g16 phi1 rjoin rjoinb rhold rholdb vdd vss

* g16 is registered on the rising CLK edge, while phi2 is still high. The latch passes it only in
* phi1, so the range switches never move while S5 and S2 open.
Xlat gl g16 phi1 vdd vss sg13g2_dlhq_1 ; transparent in phi1, one gate load on phi1
Xglb glb gl vdd vss sg13g2_inv_1      ; complement for the join side

* Each side turns on only once the other side's late gate line, its PMOS gate, has turned off.
Xjoin rjoin glb rholdb vdd vss sg13g2_and2_2 ; join NMOS gates, waits for the hold PMOS to be off
Xjoinb rjoinb rjoin vdd vss sg13g2_inv_2     ; join PMOS gates, the late line of the join side
Xhold rhold gl rjoinb vdd vss sg13g2_and2_2  ; hold NMOS gates, waits for the join PMOS to be off
Xholdb rholdb rhold vdd vss sg13g2_inv_2     ; hold PMOS gates, the late line of the hold side
.ends rangectl
