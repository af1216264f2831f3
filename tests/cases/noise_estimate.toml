# In-band noise estimate over the spectrum measure's bins
#
# 65,536 samples at 512 kHz with the tone at bin 13 and a 1 kHz band leave
# bins 3 to 128 less 11 to 15, 121 bins. With CX = 8 pF at 300 K and a 1 V
# span, kT/C gives 4 k T CX (121/32768) / 4 = (11.06 aF)^2, the white noise
# CX^2 W / (4 tau) (121/32768) / 4 = (4.94 aF)^2, and the flicker noise
# CX^2 K (ln(128.5/2.5) - ln(15.5/10.5)) / 4 = (7.54 aF)^2.

[record]
samples = 65536
fs = 512e3
tone_bin = 13
band_hz = 1000.0
bins = 121
first_bin = 3
last_bin = 128

[parameters]
temp_c = 26.85
vrefp = 1.4
vrefn = 0.4
fclk = 512e3
cx1 = 8e-12
int1_tau = 75.6e-9
ota1_noise_white = 1.25e-16
ota1_noise_flicker = 1e-12

[expected_af]
ktc = 11.06
ota_thermal = 4.94
ota_flicker = 7.54
inband_noise = 14.27
