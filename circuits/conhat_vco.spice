* conhat_vco

.subckt conhat_vco vdd vss iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv

xcore p n a b tail vbpr vvar vtune code2 code1 code0 filter_on vdd vss conhat_core

* tank coils, outside the drawn core
* each 3f0 half is 0.74 nH with 0.8 pF of conhat_cap3 across it
* L1 and the 3f0 halves are set on the drawn core, whose wiring adds about
* 0.5 pF to p and n, so that ff_hot's band, the narrowest, straddles 1200 to
* 1300 MHz. The halves keep a slightly larger share of the total than before
* to hold the 3f0 peak inside 0.95 to 1.05 of 3 f0 at every corner.
xl3p p a conhat_coil l=0.74n q=8
xl1 a b conhat_coil l=4.6n q=8
xl3n b n conhat_coil l=0.74n q=8

xbias iref vbpr vvar pd vdd vss conhat_bias
xbuf p n ckout buf_en vdd vss conhat_buffer
xdiv ckout ckdiv buf_en vdd vss conhat_div2

.ends conhat_vco
