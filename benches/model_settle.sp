conhat model settling after power-down
* bias and core at code 011 and VTUNE 0.8 V, p-n held together
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbias iref vbpr vvar pd vdd 0 conhat_bias
vtune_source vtune_src 0 0.8
rtune vtune_src vtune 1k
rcode2 code2 0 1k
rcode1 code1 vdd 1k
rcode0 code0 vdd 1k
rfilter filter_on 0 1k
vmeter_vdd vdd vdd_core 0
xcore p n p n tail vbpr vvar vtune code2 code1 code0 filter_on vdd_core 0 conhat_core
vpn p n 0

.control
set num_threads=1
tran 0.1n 1010n 0 1n
meas tran tail_final avg i(vmeter_vdd) from=960n to=1010n
meas tran vvar_final avg v(vvar) from=960n to=1010n

* every 5 ns from pd falling, as a share of the final tail current and
* as vvar less its final value
let point = 0
while point < 64
  let t_at = 10.1n + point * 5n
  meas tran tail_at find i(vmeter_vdd) at=$&t_at
  meas tran vvar_at find v(vvar) at=$&t_at
  let share = tail_at / tail_final
  let offset = vvar_at - vvar_final
  let t_ns = point * 5
  echo "settle $&t_ns $&share $&offset"
  let point = point + 1
end
.endc
.end
