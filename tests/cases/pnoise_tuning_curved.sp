* varactor gate behind its filter and joined to its bypass node, and an
* off bank bit's plate behind its bias, steering a behavioural oscillator
* whose frequency bends with the gate
* The oscillator runs at 100 MHz and moves by -3 MHz/V at the gate's rest
* level, with -15 MHz/V^2 of bend, by 0.5 MHz/V with vvar and by 0.2 MHz/V
* with the plate.
vgen gen 0 1.0
rgen gen vvar 2.9k
cv vvar 0 1p
rg vvar g 400k
cg g 0 3p
rs g s 2k
cs s 0 1p
rb vvar bias 12k
cb bias 0 1.7p
rx bias x 5k
cx x 0 1.2p
{osc}bphase 0 phase i = 1e-9 * (100e6 - 3e6 * (v(g) - 1) - 15e6 * (v(g) - 1) * (v(g) - 1) + 0.5e6 * (v(vvar) - 1) + 0.2e6 * (v(x) - 1))
{osc}cphase phase 0 1n
{osc}bd d 0 v = sin(2 * 3.141592653589793 * v(phase))
{osc}.ic v(phase)=0 v(vvar)=1 v(g)=1 v(s)=1 v(bias)=1 v(x)=1
{steps}
.control
set num_threads=1
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
set numdgt=15
{control}
.endc
.end
