# Synthetic records for the spectrum measure
#
# Each record is a sine of 65,536 samples at 512 kHz in bin tone_bin, plus
# small coherent tones that stand for in-band noise (spaced three bins apart,
# clear of DC, the tone and its harmonics, noise_power in all), an optional
# sine at harmonic_bin of amplitude harmonic_amplitude, and seeded white noise
# above 2 kHz of outband_power in all, which stands for the shaped
# quantization noise. The expected figures follow from the powers. In the
# known record the sine has power 0.35^2/2 = 0.06125, the noise 6.125e-10 and
# the harmonic (3.5e-5)^2/2 = 6.125e-10, so SNDR is
# 10 log10(0.06125 / 1.225e-9) = 76.99 dB and THD is -80 dBc.

[known]
amplitude = 0.35
tone_bin = 13
noise_power = 6.125e-10
harmonic_bin = 39
harmonic_amplitude = 3.5e-5
outband_power = 0.1
seed = 1
sndr_db = 76.99
thd_dbc = -80.0
signal_dbfs = -6.02

# Twice the amplitude over the same noise and harmonic reads 6 dB higher
[double_amplitude]
amplitude = 0.7
tone_bin = 13
noise_power = 6.125e-10
harmonic_bin = 39
harmonic_amplitude = 3.5e-5
outband_power = 0.1
seed = 1
sndr_db = 83.01
thd_dbc = -86.02
signal_dbfs = 0.0

# A tone between the third and fourth harmonics is noise, not distortion
[harmonic_off_bin]
amplitude = 0.35
tone_bin = 13
noise_power = 6.125e-10
harmonic_bin = 45
harmonic_amplitude = 3.5e-5
outband_power = 0.1
seed = 1
sndr_db = 76.99
thd_below_dbc = -100.0
