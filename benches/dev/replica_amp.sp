replica amplifier: dc gain and loop gain over the window
.param vcm=0.35

vsup vdd 0 {vdd}
ven en 0 {vdd}

* open loop: vamp follows vrep in dc through the inductor and carries the ac stimulus
xbias en ibias vpre vdd 0 bias rscale={rscale} cscale={cscale}
xcp 0 vdd 0 vdd en ibias vcp vdd 0 vamp vrep vbp cp_open rscale={rscale} cscale={cscale}
vhold vcp 0 {vcm}
lcut vrep vamp 1g
cinject vamp inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set gain_least_text = 1000
set margin_least_text = 1000
let level = 0.25
while level < 0.451
  alter vhold dc = level
  ac dec 20 1k 10g
  let gain = db(v(vbp))
  let phase = 180 / pi * cph(v(vrep))
  let loop_db = db(v(vrep))
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_cross find phase at=crossover
  let gain_db = gain[0]
  let loop_gain_db = loop_db[0]
  let crossover_mhz = crossover / 1e6
  let margin_deg = 180 - (phase[0] - phase_cross)
  let vcp_mv = 1000 * level
  echo "vcp $&vcp_mv mV: gain $&gain_db dB, loop gain $&loop_gain_db dB, crossover $&crossover_mhz MHz, margin $&margin_deg deg"
  let least = $gain_least_text
  if gain_db < least
    set gain_least_text = $&gain_db
  end
  let least = $margin_least_text
  if margin_deg < least
    set margin_least_text = $&margin_deg
  end
  let level = level + 0.05
end
echo "amp_gain_least_db = $gain_least_text"
echo "amp_margin_least_deg = $margin_least_text"

.endc
.end
