* Cutazi amplifier core: OTA, capacitor array, range switches and the loop switches
.subckt core vdd vss botp botn out fb vcm vx phi1 phi1b phi1e phi1eb phi2 phi2b rjoin rjoinb rhold rholdb
+ trima trimb vbn vbcn vbp vbpf vbpc vrz

* amplifier, X on the inverting input
Xota y x out trima trimb vbn vbcn vbp vbpf vbpc vrz vdd vss ota

Xcaps botp x cfo xe cfoe botn y ye vcm vss caps
Xrange rjoin rjoinb rhold rholdb x xe cfo cfoe y ye vx vcm vdd vss range

* The feedback switches meet OUT at fb, which the level above joins to out, so a
* loop bench can open the loop there.

* auto-zero switches, X to OUT and its twin Y to VX
XS3 x fb phi1e phi1eb vdd vss tgate wn=16u wp=16u l=0.13u ; 400 Ohm at ss_cold puts its pole with 3.6 pF at 112 MHz, equal N and P balance the overlap
XS3b y vx phi1e phi1eb vdd vss tgate wn=16u wp=16u l=0.13u ; matches S3, so their charge is common to X and Y

* half-size dummies on the complementary phase take back the channel charge
XD3 x x phi1eb phi1e vdd vss tgate wn=8u wp=8u l=0.13u ; half of S3
XD3b y y phi1eb phi1e vdd vss tgate wn=8u wp=8u l=0.13u ; half of S3b

* feedback plate: VCM in phi1, OUT in phi2
XS4 cfo vcm phi1 phi1b vdd vss tgate wn=8u wp=16u l=0.13u ; 2.8 kOhm worst at ss_cold, settles 0.2 pF well inside phi1
XS5 cfo fb phi2 phi2b vdd vss tgate wn=12u wp=16u l=0.13u ; in the amplify loop, 3.8 kOhm worst over the swing at ss_cold
.ends core
