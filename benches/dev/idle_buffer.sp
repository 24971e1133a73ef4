idle buffer: loop gain and margin over the window, both switches off
.param vcm=0.35

vsup vdd 0 {vdd}
ven en 0 {vdd}

* open loop: the feedback input follows vidle in dc through the inductor and carries the ac stimulus
xbias en ibias vpre vdd 0 bias rscale={rscale} cscale={cscale}
xcp 0 vdd 0 vdd en ibias vcp vdd 0 vamp vidle vbp cp_idle_open rscale={rscale} cscale={cscale}
vhold vcp 0 {vcm}
lcut vidle vamp 1g
cinject vamp inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set loop_least_text = 1000
set margin_least_text = 1000
let level = 0.25
while level < 0.451
  alter vhold dc = level
  ac dec 20 1k 10g
  let phase = 180 / pi * cph(v(vidle))
  let loop_db = db(v(vidle))
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_cross find phase at=crossover
  let loop_gain_db = loop_db[0]
  let crossover_mhz = crossover / 1e6
  let margin_deg = 180 - (phase[0] - phase_cross)
  let vcp_mv = 1000 * level
  echo "vcp $&vcp_mv mV: idle loop gain $&loop_gain_db dB, crossover $&crossover_mhz MHz, margin $&margin_deg deg"
  let least = $loop_least_text
  if loop_gain_db < least
    set loop_least_text = $&loop_gain_db
  end
  let least = $margin_least_text
  if margin_deg < least
    set margin_least_text = $&margin_deg
  end
  let level = level + 0.05
end
echo "idle_loop_least_db = $loop_least_text"
echo "idle_margin_least_deg = $margin_least_text"

.endc
.end
