* Cutazi bench harness: references, source impedances, load and the IP

.include fixture.spice

* The IP's VSS is the bench ground here. A deck that moves VSS includes fixture.spice and
* places the IP itself.
Xdut vdd 0 inp inn vcm ibias out clk range cal rst_n
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done cal_clip cutazi
