* Nonoverlapping clock phases from sg13g2 cells
.subckt clkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b hold holdb vdd vss

* clock input
Xckb ckb clk vdd vss sg13g2_inv_1 ; single load on the pin
Xck ck ckb vdd vss sg13g2_inv_1 ; drives one NOR input

* phi1 branch
Xn1 n1 ckb fb2 vdd vss sg13g2_nor2_1 ; high while CLK is high and phi2 is low
Xd1 p1 n1 vdd vss sg13g2_dlygate4sd3_1 ; phi1e leads phi1 by one delay cell
Xf1 fb1 phi1 vdd vss sg13g2_dlygate4sd3_1 ; gap of one delay cell, taken from the driven output

* phi2 branch
Xn2 n2 ck fb1 vdd vss sg13g2_nor2_1 ; high while CLK is low and phi1 is low
Xd2 p2 n2 vdd vss sg13g2_dlygate4sd3_1 ; hold leads phi2 by one delay cell
Xf2 fb2 phi2 vdd vss sg13g2_dlygate4sd3_1 ; gap of one delay cell, taken from the driven output

* Each phase leaves through a complementary pair whose middle nodes are cross-coupled, so the true
* and inverted outputs cross together although the inverted path has one more stage. The true path
* takes the weaker middle inverter to balance that stage on the edge that opens the switches.

* phi1e pair
Xe0 e0 n1 vdd vss sg13g2_inv_1 ; extra inversion for the complement
Xe1 e1 n1 vdd vss sg13g2_inv_1 ; true path, middle node, weaker to match
Xe2 e2 e0 vdd vss sg13g2_inv_2 ; inverted path, middle node
Xe3 e1 e2 vdd vss sg13g2_inv_1 ; cross-coupled aligner
Xe4 e2 e1 vdd vss sg13g2_inv_1 ; cross-coupled aligner
Xe5 phi1e e1 vdd vss sg13g2_inv_4 ; drives S3, S3b and their dummies
Xe6 phi1eb e2 vdd vss sg13g2_inv_4 ; drives S3, S3b and their dummies

* phi1 pair
Xa0 a0 p1 vdd vss sg13g2_inv_1 ; extra inversion for the complement
Xa1 a1 p1 vdd vss sg13g2_inv_1 ; true path, middle node, weaker to match
Xa2 a2 a0 vdd vss sg13g2_inv_2 ; inverted path, middle node
Xa3 a1 a2 vdd vss sg13g2_inv_1 ; cross-coupled aligner
Xa4 a2 a1 vdd vss sg13g2_inv_1 ; cross-coupled aligner
Xa5 phi1 a1 vdd vss sg13g2_inv_4 ; drives the S1 gating cells, S4 and the latch
Xa6 phi1b a2 vdd vss sg13g2_inv_4 ; drives the S1 gating cells, S4 and the latch

* hold pair
Xh0 h0 n2 vdd vss sg13g2_inv_1 ; extra inversion for the complement
Xh1 h1 n2 vdd vss sg13g2_inv_1 ; true path, middle node, weaker to match
Xh2 h2 h0 vdd vss sg13g2_inv_2 ; inverted path, middle node
Xh3 h1 h2 vdd vss sg13g2_inv_1 ; cross-coupled aligner
Xh4 h2 h1 vdd vss sg13g2_inv_1 ; cross-coupled aligner
Xh5 hold h1 vdd vss sg13g2_inv_4 ; drives the latch sampling switches
Xh6 holdb h2 vdd vss sg13g2_inv_4 ; drives the latch sampling switches

* phi2 pair
Xb0 b0 p2 vdd vss sg13g2_inv_1 ; extra inversion for the complement
Xb1 b1 p2 vdd vss sg13g2_inv_1 ; true path, middle node, weaker to match
Xb2 b2 b0 vdd vss sg13g2_inv_2 ; inverted path, middle node
Xb3 b1 b2 vdd vss sg13g2_inv_1 ; cross-coupled aligner
Xb4 b2 b1 vdd vss sg13g2_inv_1 ; cross-coupled aligner
Xb5 phi2 b1 vdd vss sg13g2_inv_8 ; drives the wide S2, S5 and the DAC steering
Xb6 phi2b b2 vdd vss sg13g2_inv_8 ; drives the wide S2, S5 and the DAC steering

.ends clkgen
