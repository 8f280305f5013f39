conhat model port drive
* The model bench appends the control section, which alters the sources
* below for each drive case.

* supplies, bias and inputs
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
xbias iref vbpr_bias vvar_bias pd vdd 0 conhat_bias
rpd pd 0 1k
vtune_source vtune_src 0 0.8
rtune vtune_src vtune 1k
vcode2 code2_src 0 0
vcode1 code1_src 0 {vdd}
vcode0 code0_src 0 {vdd}
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
rfilter filter_on 0 1k

* bias steps for K_I and the vvar gain
vstep_tail vbpr_bias vbpr 0
vstep_vvar vvar_bias vvar 0

* core and the buffer with its loads, as in the macro
* The ammeters sit between the drive and the core, so the p-n current
* holds the buffer's input as well.
vmeter_vdd vdd vdd_core 0
xcore p_core n_core a_core b_core tail vbpr vvar vtune code2 code1 code0 filter_on vdd_core 0 conhat_core
vbuf buf_en_src 0 {vdd}
rbuf buf_en_src buf_en 1k
xbuf p_core n_core ckout buf_en vdd 0 conhat_buffer
xdiv ckout ckdiv buf_en vdd 0 conhat_div2
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f
vmeter_p p p_core 0
vmeter_n n n_core 0
vmeter_a a a_core 0
vmeter_b b b_core 0

* port drive, fundamental and third harmonic
* vpn sets p-n; vap and vbn add (v_ab - v_pn) / 2 on each side, so a-b
* carries v_ab with a and b at the dc of p and n, as the coils hold them.
vpn p pn3 dc 0 sin(0 0.9 1.25g)
vpn3 pn3 n dc 0 sin(0 0 3.75g)
vap a ap3 dc 0 sin(0 0 1.25g)
vap3 ap3 p dc 0 sin(0 0 3.75g)
vbn n bn3 dc 0 sin(0 0 1.25g)
vbn3 bn3 b dc 0 sin(0 0 3.75g)
