# Fractional spur read low between bins and missed from 0.5 to 3 MHz

The spur task printed −47.9 dBc at 61 kHz at tt, while words held out of its list read up to −47.2 dBc. Two causes
added up. The fixed words put no spur between 244 kHz and 3.9 MHz, where spurs near an integer pass the loop
unattenuated. The reading took the highest bin of a Blackman-Harris periodogram, which puts a tone half a bin off
0.83 dB low, and the binary offsets of the old words all put their spurs on bins, so no test saw it.

The list now holds words whose spur lies at 0.6, 1.2, 1.8, 2.4 and 2.9 MHz above and below every integer from 20
to 25 and above 23.5, and near 23 + 1/3 and 23 + 1/4, off the bins. Every integer part is needed, because the
worst of these lies near 25 at tt, near 24 at ss and near 20 at ff. Every bin within 0.83 dB of the highest is read
again from the ratio to its larger neighbour, which gives the tone's offset from the bin through the window's
transform, so a tone between bins reads within 0.2 dB with the same 1.9 kHz bins. On the parameter files of the model bench the spur task now gives
−47.2 dBc at 1.20 MHz (N = 25.0048) at tt and −47.7 dBc at 1.20 MHz (N = 24.0048) at ss.
