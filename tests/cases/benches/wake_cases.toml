# Wake-up cases of the duty-cycle measurement (benches/dutycycle.py)
#
# Each case is a tone sin(2 pi f (t - enable)) that starts at the enable and
# runs to the end of the tone, 15 us later. Its amplitude is constant over
# each whole period; amplitudes gives them in units of the settled level
# A = 0.1 V, period by period from the enable, and the last one repeats to
# the end. tests/benches/test_dutycycle.py writes the waves of a case at
# every enable of the deck, with an AC gain of 2 at f, so that the AC level
# (gain times the 0.05 V tone) is A as well.
#
# The envelope is half the peak-to-peak value over one period, every half
# period. At 1 MHz its point k stands at 0.5 + k / 2 us after the enable and
# is a(n) for k = 2n, and (a(n) + a(n + 1)) / 2 for k = 2n + 1, because the
# window of an odd point holds the negative lobe of period n and the
# positive lobe of period n + 1. The settled level is the mean of the points
# of the last three periods (12 to 15 us). The 1 dB band is 0.89125 A to
# 1.12202 A, and the entry is interpolated in dB between the last point
# outside and the next one.

[rising]
# points 0.5, 0.65, 0.8, 0.825 and 0.85 A are outside, up to 2.5 us; the
# next, 0.925 A at 3.0 us, is inside. About the lower edge they are
# -0.4116 dB and +0.3228 dB, so 2.5 + 0.5 x 0.4116 / 0.7344 = 2.7802 us.
frequency_mhz = 1.0
amplitudes = [0.5, 0.8, 0.85, 1.0]
wake_us = 2.7802

[overshoot]
# points 0.5 A (outside), 0.9 A (inside at 1.0 us), then 1.3, 1.25, 1.2 and
# 1.15 A above the band up to 3.0 us, and 1.1 A inside at 3.5 us. About the
# upper edge they are +0.2140 dB and -0.1721 dB, so the last entry is
# 3.0 + 0.5 x 0.2140 / 0.3861 = 3.2771 us, not the first at 1.0 us.
frequency_mhz = 1.0
amplitudes = [0.5, 1.3, 1.2, 1.1, 1.0]
wake_us = 3.2771

[leaves_again]
# points 0.5 and 0.75 A are outside, 1.0 A inside from 1.5 to 2.5 us, then
# 0.85, 0.7 and 0.85 A outside again up to 4.0 us and 1.0 A inside at
# 4.5 us. About the lower edge they are -0.4116 dB and +1.0 dB, so
# 4.0 + 0.5 x 0.4116 / 1.4116 = 4.1458 us.
frequency_mhz = 1.0
amplitudes = [0.5, 1.0, 1.0, 0.7, 1.0]
wake_us = 4.1458

[late]
# eleven periods at 0.5 A, then 1.0 A: the first point inside is at
# 11.5 us, after the 10 us window, so the figure is the window.
frequency_mhz = 1.0
amplitudes = [0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 1.0]
wake_us = 10.0
unsettled = true

[growing]
# still growing at the end: the last three periods are 0.8, 1.0 and
# 1.25 A, whose points 0.8, 0.9, 1.0, 1.125 and 1.25 A average 1.015 A.
# The last point lies 1.8 dB above it, outside the band, so the figure is
# the window.
frequency_mhz = 1.0
amplitudes = [0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5,
              0.8, 1.0, 1.25]
wake_us = 10.0
unsettled = true

[in_band_at_once]
# the first point, half a period after the enable, is already inside.
# 3 periods of 0.61 MHz (4.92 us) fit between 10 and 15 us.
frequency_mhz = 0.61
amplitudes = [1.0]
wake_us = 0.8197

[too_slow]
# 3 periods of 0.59 MHz (5.08 us) do not fit between 10 and 15 us.
frequency_mhz = 0.59
amplitudes = [1.0]
fails = "do not fit"

[cut_short]
# the wave ends 13 us after the enable, so the last three periods of the
# tone are not in it.
frequency_mhz = 1.0
amplitudes = [1.0]
stop_us = 13.0
fails = "outside the waveform"

[missing]
# no wave file at all
frequency_mhz = 1.0
amplitudes = [1.0]
wave = ""
fails = "no such file"

[garbled]
# a value that is no number
frequency_mhz = 1.0
amplitudes = [1.0]
wave = " time x\n 0 0\n 1e-07 0.0x1\n"
fails = "not numeric"
