* conhat_vco

.subckt conhat_vco vdd vss iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv

xcore p n a b tail vbpr vvar vtune code2 code1 code0 filter_on vdd vss conhat_core

* tank coils, outside the drawn core
* each 3f0 half is 0.74 nH with 0.9 pF of conhat_cap3 across it
* L1 is 4.6 nH to put code 011 near 1.25 GHz with the drawn core's wiring
* capacitance; the 3f0 halves take a larger share of the total than before,
* so that the 3f0 peak stays inside 0.95 to 1.05 of 3 f0 at every corner.
xl3p p a conhat_coil l=0.74n q=8
xl1 a b conhat_coil l=4.6n q=8
xl3n b n conhat_coil l=0.74n q=8

xbias iref vbpr vvar pd vdd vss conhat_bias
xbuf p n ckout buf_en vdd vss conhat_buffer
xdiv ckout ckdiv buf_en vdd vss conhat_div2

.ends conhat_vco
