* Transmission gate
.subckt tgate a b en enb vdd vss wn=1u wp=4u l=0.13u
* The kit model stops scaling a finger beyond 10 um, so wide switches are split into fingers of 5 um or less.
XMN a en b vss sg13_lv_nmos w={wn} l={l} ng={max(1, ceil(wn/5u - 1e-6))} ; caller sizes it
XMP a enb b vdd sg13_lv_pmos w={wp} l={l} ng={max(1, ceil(wp/5u - 1e-6))} ; caller sizes it
.ends tgate
