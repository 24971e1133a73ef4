preset from a cold enable: bias, idle pump and filter enabled and preset at once
vsup vdd 0 {vdd}
vibias vdd vdd_bias 0
ven en 0 pulse(0 {vdd} 10n 25p 25p 1 2)
vpb preset_b 0 pulse({vdd} 0 10n 25p 25p 1 2)
xbias en ibias vpre vdd_bias 0 bias rscale={rscale} cscale={cscale}
xcp 0 vdd 0 vdd en ibias vcp vdd 0 cp rscale={rscale} cscale={cscale}
xlpf vcp vctrl en preset_b vpre vdd 0 lpf
cw_vpre vpre 0 1f
cw_vcp vcp 0 1f
cw_vctrl vctrl 0 1f

* gear, because trap stops on a time step too small in the bias's cold start at -40 C
.option method=gear

.control
set num_threads=1
tran 0.1n 1.5u 0 1n
let end = length(time) - 1
let target = v(vpre)[end]
let error = abs(v(vctrl) / target - 1)
meas tran settled when error=0.01 fall=last
meas tran vctrl_512 find v(vctrl) at=522n
let preset_settle_ns = 1e9 * (settled - 10n)
let preset_short_mv = 1000 * (target - vctrl_512)
let vpre_v = target
let bias_supply_ua = 1e6 * i(vibias)[end]
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_short_512_mv = $&preset_short_mv"
echo "vpre_v = $&vpre_v"
echo "bias_supply_ua = $&bias_supply_ua"
.endc
.end
