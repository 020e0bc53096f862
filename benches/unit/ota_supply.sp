OTA transfer from VDD to OUT in the amplify phase, both inputs behind their capacitor networks
.include ../../circuit/ota.spice
.include ../../circuit/bias.spice

vdd vdd 0 {vdd} ac 1
iref 0 ibias 10u
vcm vcm 0 0.6
xbias ibias vcm vx idac vbn vbnc vbcn vbp vbpf vbpc vrz vdd 0 bias
vdac idac 0 0.6
xota y x out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd 0 ota
cload out 0 1p

* X: Cs to the joined plates, Cf to OUT; Y: Csn to the plates, Cfy to VCM
* The two networks match, so a charge that reaches X and Y alike (the pair's gate-drain
* capacitance from the folding nodes, which follow VDD) does not move OUT. Hold Y at VX instead
* and that path alone reads about 0.07 at every frequency.
.param cf=0.2p
cs x 0 3.4p
cf out x {cf}
csn y 0 3.4p
cfy y vcm {cf}
ldcx out x 1e9
ldcy y vx 1e9

.control
set num_threads=1
option reltol=1e-4
op
ac dec 100 100k 3meg
meas ac g16_230k find vm(out) at=230k
meas ac g16_730k find vm(out) at=730k
meas ac g16_2230k find vm(out) at=2.23meg
alterparam cf=0.8p
reset
op
ac dec 100 100k 3meg
meas ac g4_230k find vm(out) at=230k
meas ac g4_730k find vm(out) at=730k
meas ac g4_2230k find vm(out) at=2.23meg
.endc
.end
