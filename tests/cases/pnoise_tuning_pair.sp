* symmetric pair of coupled RC nodes steering a behavioural oscillator
* The gates sit behind 400 kohm from vvar, with 4 pF each and a 4 Mohm
* link between them. The oscillator runs at 100 MHz and moves by
* {gain_a} and {gain_b} Hz/V with the gates and 0.5 MHz/V with vvar.
vgen gen 0 1.0
rgen gen vvar 2.9k
cv vvar 0 1p
ra vvar ga 400k
rb vvar gb 400k
ca ga 0 4p
cb gb 0 4p
rab ga gb 4meg
{osc}bphase 0 phase i = 1e-9 * (100e6 + {gain_a} * (v(ga) - 1) + {gain_b} * (v(gb) - 1) + 0.5e6 * (v(vvar) - 1))
{osc}cphase phase 0 1n
{osc}bd d 0 v = sin(2 * 3.141592653589793 * v(phase))
{osc}.ic v(phase)=0 v(vvar)=1 v(ga)=1 v(gb)=1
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
