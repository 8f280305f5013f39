* conhat_core
.include conhat_pair.spice
.include conhat_tail.spice
.include conhat_varactor.spice
.include conhat_bank.spice
.include conhat_cap3.spice

.subckt conhat_core p n a b tail vbpr vvar vtune code2 code1 code0 filter_on vdd vss
xpair p n tail vss conhat_pair
xtail tail vbpr filter_on vdd vss conhat_tail
xvar a b vvar vtune filter_on vdd vss conhat_varactor
xbank a b code2 code1 code0 vvar vss conhat_bank
xcap3 p a b n conhat_cap3
.ends conhat_core
