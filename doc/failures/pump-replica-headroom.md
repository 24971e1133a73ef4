# Replica amplifier out of headroom at ss

The first replica amplifier drove vbp from the drain of its n-input pair, with a mirror of lvt pmos loads. At ss
(100 °C, 0.665 V) vbp sits near 0.27 V, so with vcp at 0.45 V the pair was left with 77 mV across it (57 mV with
the passives at 0.8) and worked in triode. Its gain fell to 8.7 dB, vrep stopped 17 mV below vcp and the mismatch
reached 5.14 % at the top of the window.

Cause: the amplifier's output node was also its input pair's drain, and vbp must lie below the inputs at ss. Fix:
the pair now works into slvt pmos diodes near 0.2 V below the supply, and mirrors carry both sides to vbp, so the
pair's drains no longer follow vbp. The least gain over the window is 31.7 dB at ss with the passives at 0.8 and the
mismatch there is 0.21 %.
