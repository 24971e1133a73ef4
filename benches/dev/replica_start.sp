replica amplifier: start-up from a cold enable, up on and down off, vcp at 0.35 V
vsup vdd 0 {vdd}
vstart en_start 0 pulse(0 {vdd} 10n 25p 25p 1 2)
xbias_start en_start ibias_start vpre_start vdd 0 bias rscale={rscale} cscale={cscale}
xcp_start vdd 0 0 vdd en_start ibias_start vcp_start vdd 0 cp rscale={rscale} cscale={cscale}
vhold_start vcp_start 0 0.35

.control
set num_threads=1
* start-up: the last time vrep is 1 mV and the up current 1 % from its final value
tran 0.1n 2u 0 1n
let end = length(time) - 1
let up = i(vhold_start)
let up_final = up[end]
let vrep = v(xcp_start.vrep)
let vrep_error = abs(vrep - vrep[end])
let up_error = abs(up / up_final - 1)
meas tran vrep_settled when vrep_error=1m fall=last
meas tran up_settled when up_error=0.01 fall=last
let amp_start_ns = 1e9 * (vrep_settled - 10n)
let up_start_ns = 1e9 * (up_settled - 10n)
let up_final_ua = 1e6 * up_final
echo "amp_start_ns = $&amp_start_ns"
echo "up_start_ns = $&up_start_ns"
echo "up_final_ua = $&up_final_ua"
let vrep_offset_mv = 1000 * (vrep[end] - 0.35)
echo "vrep_offset_mv = $&vrep_offset_mv"
.endc
.end
