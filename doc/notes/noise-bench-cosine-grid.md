# Noise bench: cosine weight under-sampled on the log grid

The double-sampling weight contains cos(2 pi f T) with T = 40 us, which turns once every
25 kHz. The bench's spectra are on a log grid of 20 points a decade, so above a few kHz the
grid steps past several turns at a time and the weight at each point is close to random. The
first version read cds_uv = 814 uV at tt, and a copy at 40 points a decade from 0.1 Hz to
100 GHz read 830 uV.

Fix: the cosine is replaced at each point by its mean over the point's own band, from half a
step below to half a step above, which is exact for a spectrum that is flat across the band.
At low frequencies the mean equals the cosine, and well above it tends to zero, as it
should. The bench (`signoff sim signoff/meesa.toml noise --corner tt`, schematic) then read
838.3 uV, and a copy at 80 points a decade from 0.1 Hz to 100 GHz read 838.2 uV.
