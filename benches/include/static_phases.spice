* Operating point of afe with CLK held static: phase1 = 1 holds phi1, 0 holds phi2; gain16 sets g16

* Every stage of the clock generator is started at the level that the held CLK gives it, and the
* comparator's set-reset latch, which holds either state, at one of them.

* clock generator, CLK side and feedback
.nodeset v(xafe.xclk.ck)={vdd*phase1} v(xafe.xclk.ckb)={vdd*(1-phase1)}
.nodeset v(xafe.xclk.n1)={vdd*phase1} v(xafe.xclk.p1)={vdd*phase1} v(xafe.xclk.fb1)={vdd*phase1}
.nodeset v(xafe.xclk.n2)={vdd*(1-phase1)} v(xafe.xclk.p2)={vdd*(1-phase1)} v(xafe.xclk.fb2)={vdd*(1-phase1)}

* clock generator, output pairs
.nodeset v(xafe.xclk.e0)={vdd*(1-phase1)} v(xafe.xclk.e1)={vdd*(1-phase1)} v(xafe.xclk.e2)={vdd*phase1}
.nodeset v(xafe.xclk.a0)={vdd*(1-phase1)} v(xafe.xclk.a1)={vdd*(1-phase1)} v(xafe.xclk.a2)={vdd*phase1}
.nodeset v(xafe.xclk.h0)={vdd*phase1} v(xafe.xclk.h1)={vdd*phase1} v(xafe.xclk.h2)={vdd*(1-phase1)}
.nodeset v(xafe.xclk.b0)={vdd*phase1} v(xafe.xclk.b1)={vdd*phase1} v(xafe.xclk.b2)={vdd*(1-phase1)}

* phases
.nodeset v(xafe.phi1e)={vdd*phase1} v(xafe.phi1eb)={vdd*(1-phase1)}
.nodeset v(xafe.phi1)={vdd*phase1} v(xafe.phi1b)={vdd*(1-phase1)}
.nodeset v(xafe.phi2)={vdd*(1-phase1)} v(xafe.phi2b)={vdd*phase1}
.nodeset v(xafe.hold)={vdd*(1-phase1)} v(xafe.holdb)={vdd*phase1}

* range latch
* The range latch is opaque while phi1 is low, and a nodeset alone left it in the wrong state at
* ss_cold. A 1e12 H inductor from a source at the g16 level pins its storage node at DC only and
* carries no current once the latch agrees, like the inductors that hold X in the amplify phase.
Vlatch latch_state 0 {vdd*gain16}
Llatch xafe.xrctl.xlat.qint latch_state 1e12
.nodeset v(xafe.xrctl.gl)={vdd*gain16} v(xafe.xrctl.glb)={vdd*(1-gain16)}
.nodeset v(xafe.rhold)={vdd*gain16} v(xafe.rholdb)={vdd*(1-gain16)}
.nodeset v(xafe.rjoin)={vdd*(1-gain16)} v(xafe.rjoinb)={vdd*gain16}

* comparator, reset while en is low
.nodeset v(xafe.xlatch.qi)=0 v(xafe.xlatch.qn)={vdd}

* bias tree and the folded OTA
* Without these starts the operating point ran to NaN at ss_cold: in the loop bench's phi2 point
* once the OTA was folded, and in its phi1 point once vbp's feed had its cascode and the start-up
* device. The OTA's nodes carry both views' names, xota.n1 and xota_n1.
.nodeset v(ibias)=0.45 v(xafe.xbias.n1s)=0.25 v(xafe.xbias.n2s)=0.25 v(xafe.xbias.n10s)=0.25
.nodeset v(xafe.xbias.nf1s)=0.25 v(xafe.xbias.n3s)=0.25
.nodeset v(xafe.vbp)={vdd-0.53} v(xafe.vbpf)={vdd-0.61} v(xafe.vbpc)={vdd-0.8} v(xafe.trima)={vdd-0.25} v(xafe.trimb)={vdd-0.25}
.nodeset v(xafe.vbn)=0.4 v(xafe.vbnc)=0.76 v(xafe.vbcn)=0.55 v(xafe.vrz)=0.8
.nodeset v(xafe.xcore.xota.n1)=0.45 v(xafe.xcore.xota.d1)=0.45 v(xafe.xcore.xota.tail)=0.28
.nodeset v(xafe.xcore.xota_n1)=0.45 v(xafe.xcore.xota_d1)=0.45 v(xafe.xcore.xota_tail)=0.28
