* conhat_vco

.subckt conhat_vco vdd vss iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv

xcore p n a b tail vbpr vvar vtune code2 code1 code0 filter_on vdd vss conhat_core

* tank coils, outside the drawn core
* each 3f0 half is 0.8 nH with 0.9 pF of conhat_cap3 across it
xl3p p a conhat_coil l=0.8n q=8
xl1 a b conhat_coil l=5.5n q=8
xl3n b n conhat_coil l=0.8n q=8

xbias iref vbpr vvar pd vdd vss conhat_bias
xbuf p n ckout buf_en vdd vss conhat_buffer
xdiv ckout ckdiv buf_en vdd vss conhat_div2

.ends conhat_vco
