# Loop model of the modulator

Written by `python -m biaswright.loop` (`make loop`) from `build/signoff/integrator/spec/values.csv`, the values of the `make signoff` run of 2026-12-23 at commit 369ae42, which ended SIGNOFF PASS. Do not edit.

The model is the second-order single-loop 1-bit modulator of the reference paper (Delta-Sigma Modulator based Compact Sensor Signal Acquisition Front-end System, Section III.A and III.B, Fig. 5 and equation 3). A gain G = 0.5 stands before each integrator, the quantizer has one bit, the DAC level of both stages is scaled by 1/N, and the input is scaled by 1/N too, so that the modulator sees the same level at every N. The clock is fs = 1 MHz and the band 1000 Hz (OSR 500). The DAC level at N = 1 is 100 mV differential, the paper's full scale (Section V), so the feedback inputs stay within 0.2 V to 0.4 V around a DAC common mode of 0.3 V.

The first integrator is continuous in time. The model holds its transfer from the sensor input and from the DAC as a state-space system and steps it exactly over each clock period with both inputs held, which is the discrete-time equivalent for a non-return-to-zero DAC. With the ideal transfer 1/(sRC) and RC = Ts/G this gives equation 3 exactly. The second integrator is the ideal switched-capacitor stage of the next release and samples the first at every clock edge.

Each run settles for 4096 clock periods and then records 262144 periods. The bit stream gets a Hann window and an FFT of 262144 points, with bins of 3.815 Hz. The tone lies on bin 223 (850.7 Hz, near the paper's 854.5 Hz), so its harmonics fall outside the band. The signal is bins 222 to 224, bins 0 to 2 (DC) are left out, and the noise is every other bin up to bin 262 (1000 Hz). A level in dBFS is the tone's amplitude against the full scale DAC_V / (n N) at the sensor input, where n = Ai/Af is the integrator's signal gain (n = 1 for the ideal integrator).

One record's in-band noise is made of tones that move with the level, so the SQNR of one level scatters by one or two dB. The table therefore also gives the floor: the noise power averaged over the 17 levels from -50 dBFS to -10 dBFS, each run at 4 starting phases of the tone, and expressed as the S(Q)NR of a full-scale sine. The tables by level give the runs at the first phase. The loop counts as overloaded at a level where the second integrator's state passes 8 times the DAC level, and the overload level is the highest level below the first one that does.

## Ideal first integrator

SQNR in dB:

| N | -50 dBFS | -40 dBFS | -30 dBFS | -20 dBFS | -10 dBFS | -6 dBFS | -4 dBFS | -3 dBFS | -2 dBFS | -1 dBFS | -0.5 dBFS | 0 dBFS | peak | overload |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 71.2 | 84.1 | 93.0 | 104.4 | 111.8 | 115.6 | 113.5 | 113.6 | 115.4 | 113.4 | 113.1 | 80.2 | 115.7 dB at -5 dBFS | -0.5 dBFS |
| 2 | 71.2 | 84.1 | 93.0 | 104.4 | 111.8 | 115.6 | 113.5 | 113.6 | 115.4 | 113.4 | 113.1 | 80.2 | 115.7 dB at -5 dBFS | -0.5 dBFS |
| 4 | 71.2 | 84.1 | 93.0 | 104.4 | 111.8 | 115.6 | 113.5 | 113.6 | 115.4 | 113.4 | 113.1 | 80.2 | 115.7 dB at -5 dBFS | -0.5 dBFS |
| 8 | 71.2 | 84.1 | 93.0 | 104.4 | 111.8 | 115.6 | 113.5 | 113.6 | 115.4 | 113.4 | 113.1 | 80.2 | 115.7 dB at -5 dBFS | -0.5 dBFS |

The spread of the peak SQNR over N is 0.00 dB against the limit of 1 dB, and the spread of the floor 0.00 dB. With an ideal first integrator the loop is linear up to its quantizer, whose sign no scale moves, so every N gives the same bit stream.

### Hand estimate

A single-bit quantizer with levels of plus and minus one has a step D = 2 and an error power of D^2/12 = 1/3. With G = 0.5 before each integrator, a binary quantizer settles at a gain near 1/G^2 = 4, for which the noise transfer is (1 - z^-1)^2, so the loop behaves as the textbook second-order modulator. (Equation 4 of the paper takes a quantizer gain of one, which would put the noise 20 log10(1/G^2) = 12 dB higher.) Over the band the noise power is

    (1/3) pi^4 / (5 OSR^5) = (1/3) (97.41 / 5) / 500^5 = 2.08e-13, or -126.8 dB,

and a sine of amplitude A has the power A^2/2, so

    SQNR = 10 log10(1.5 A^2 5 OSR^5 / pi^4) = 123.8 dB + 20 log10(A).

The simulated floor is 123.2 dB, -0.6 dB from the estimate. A factor of 2 in the noise power would move it by 3 dB. The peak SQNR is 115.7 dB at -5 dBFS, where the estimate gives 118.8 dB. The peak lies 3.2 dB under the estimate at its level because the noise rises as the quantizer input grows toward overload, which the linear estimate leaves out.

## The built integrator in the loop

The built integrator enters through figures of the extracted integrator, each from the sign-off run's `build/signoff/integrator/spec/values.csv`. The transfer comes from the testbench `integ_ac`, which runs .ac on the extracted integrator from the feedback port and from the signal port with the clocks held, and fits both responses with two shared poles, the right-half-plane zero of the feedback path and the zero of the signal path.

| Figure | tt | least feedback gain |
|---|---|---|
| point | tt temp=27 vdd=1.2 vicm=0.2 | ff_bcs temp=125 vdd=1.067 vicm=0.2 |
| `dda_gain_feedback` (dda_ac) | 49.75 dB | 46.44 dB |
| Af, feedback port of the integrator | 51.40 dB | 47.82 dB |
| Ai, signal port of the integrator | 67.01 dB | 63.26 dB |
| n = Ai/Af | 6.029 | 5.922 |
| n from dda_ac | 6.036 | 5.924 |
| pole | 182.7 Hz | 316.4 Hz |
| pole against 1/(2 pi (Af + 1) RC) | 0.856 | 0.982 |
| right-half-plane zero of the feedback path | 570.3 kHz | 498.4 kHz |
| zero of the signal path | 74.1 kHz | 89.0 kHz |
| second pole | 1.79 MHz | 1.60 MHz |
| feed-through between the poles, Af p1/wz | 0.119 | 0.156 |
| worst error of the fit | 0.50 dB | 0.64 dB |

| Other figure | Value | Point |
|---|---|---|
| `white_noise` (integ_noise), greatest | 61.00 nV/rtHz | ss_wcs temp=125 vdd=1.067 vicm=0.4 |
| `inband_noise` (chopped) | 1.389 uV over 1000 Hz, 43.9 nV/rtHz | tt |
| output swing, narrowest negative side (integ_swing) | -0.265 V | ss_wcs vicm=0.2 |
| output swing, narrowest positive side (integ_swing) | 0.265 V | ss_wcs vicm=0.2 |

The noise enters as one seeded white source at the sensor input, of the density given, and the swing as a clip of the first integrator's differential output at the end of each period. Each variant below adds one of these to the ideal loop, and the last adds them together. Without noise or clip every N gives the same bit stream, as the ideal loop shows, so the transfers alone run at N = 1 only.

| Variant | N | floor | peak | at | overload |
|---|---|---|---|---|---|
| ideal first integrator | 1 | 123.2 dB | 115.7 dB | -5 dBFS | -0.5 dBFS |
| ideal first integrator | 2 | 123.2 dB | 115.7 dB | -5 dBFS | -0.5 dBFS |
| ideal first integrator | 4 | 123.2 dB | 115.7 dB | -5 dBFS | -0.5 dBFS |
| ideal first integrator | 8 | 123.2 dB | 115.7 dB | -5 dBFS | -0.5 dBFS |
| transfer at tt | 1 | 120.4 dB | 116.5 dB | -3 dBFS | -0.5 dBFS |
| transfer at the least feedback gain | 1 | 120.4 dB | 115.0 dB | -5 dBFS | -0.5 dBFS |
| swing of the slow corner as a clip | 1 | 123.2 dB | 115.7 dB | -5 dBFS | -0.5 dBFS |
| swing of the slow corner as a clip | 2 | 123.2 dB | 115.7 dB | -5 dBFS | -0.5 dBFS |
| swing of the slow corner as a clip | 4 | 123.2 dB | 115.7 dB | -5 dBFS | -0.5 dBFS |
| swing of the slow corner as a clip | 8 | 123.2 dB | 115.7 dB | -5 dBFS | -0.5 dBFS |
| white noise of integ_noise | 1 | 75.9 dB | 75.4 dB | -0.5 dBFS | -0.5 dBFS |
| white noise of integ_noise | 2 | 69.9 dB | 69.4 dB | -0.5 dBFS | -0.5 dBFS |
| white noise of integ_noise | 4 | 63.9 dB | 63.4 dB | -0.5 dBFS | -0.5 dBFS |
| white noise of integ_noise | 8 | 57.9 dB | 57.3 dB | -0.5 dBFS | -0.5 dBFS |
| chopped in-band noise | 1 | 78.8 dB | 78.3 dB | -0.5 dBFS | -0.5 dBFS |
| chopped in-band noise | 2 | 72.8 dB | 72.2 dB | -0.5 dBFS | -0.5 dBFS |
| chopped in-band noise | 4 | 66.7 dB | 66.2 dB | -0.5 dBFS | -0.5 dBFS |
| chopped in-band noise | 8 | 60.7 dB | 60.2 dB | -0.5 dBFS | -0.5 dBFS |
| transfer at the least feedback gain, clip and chopped noise | 1 | 78.9 dB | 78.4 dB | -0.5 dBFS | -0.5 dBFS |
| transfer at the least feedback gain, clip and chopped noise | 2 | 72.9 dB | 72.4 dB | -0.5 dBFS | -0.5 dBFS |
| transfer at the least feedback gain, clip and chopped noise | 4 | 66.9 dB | 66.4 dB | -0.5 dBFS | -0.5 dBFS |
| transfer at the least feedback gain, clip and chopped noise | 8 | 60.9 dB | 60.4 dB | -0.5 dBFS | -0.5 dBFS |

Against the ideal loop, the largest change over N:

| Variant | floor | peak | overload level | moves the loop by more than 1 dB |
|---|---|---|---|---|
| transfer at tt | -2.8 dB (N = 1) | +0.9 dB (N = 1) | +0.0 dB (N = 1) | floor |
| transfer at the least feedback gain | -2.7 dB (N = 1) | -0.7 dB (N = 1) | +0.0 dB (N = 1) | floor |
| swing of the slow corner as a clip | +0.0 dB (N = 1) | +0.0 dB (N = 1) | +0.0 dB (N = 1) | no |
| white noise of integ_noise | -65.3 dB (N = 8) | -58.3 dB (N = 8) | +0.0 dB (N = 1) | floor |
| chopped in-band noise | -62.4 dB (N = 8) | -55.4 dB (N = 8) | +0.0 dB (N = 1) | floor |
| transfer at the least feedback gain, clip and chopped noise | -62.3 dB (N = 8) | -55.3 dB (N = 8) | +0.0 dB (N = 1) | floor |


Without noise, these move the SQNR or the overload level by more than 1 dB: transfer at tt (-2.8 dB on the floor, +0.9 dB on the peak, +0.0 dB on the overload level); transfer at the least feedback gain (-2.7 dB on the floor, -0.7 dB on the peak, +0.0 dB on the overload level).

These move them by 1 dB or less: swing of the slow corner as a clip (+0.0 dB on the floor, +0.0 dB on the peak, +0.0 dB on the overload level).

The noise sets the SNR at N = 1 under the ideal SQNR floor by 47.2 dB (white noise of integ_noise), 44.4 dB (chopped in-band noise), 44.2 dB (transfer at the least feedback gain, clip and chopped noise). The chopped figure comes from one transient record whose noise sources cannot be seeded, so it differs from run to run (`doc/integrator.md`).

Up to the overload level the first integrator's differential output peaks at 166 mV, inside the swing of -0.265 V to 0.265 V at the slow corner, so the clip does not bind and the loop's stability at the largest input is set by the quantizer, as in the ideal loop. The circuit noise sets the SNR far below the SQNR, so a change of the SQNR by a few dB does not show in the SNR. The overload level assumes a linear integrator. The built integrator's input range is not characterised, and at N = 1 its feedback pair runs out of tail current below this model's full scale at some corners (`doc/integrator.md`).

## What recovers the floor

| Variant | Af p1 against G fs / (2 pi) | gmf R | Af | p1 | floor | against the ideal loop |
|---|---|---|---|---|---|---|
| transfer at tt | 0.853 | 7.4 | 51.4 dB | 183 Hz | 120.4 dB | -2.8 dB |
| tt, C scaled to restore the unity-gain frequency | 1.000 | 7.4 | 51.4 dB | 214 Hz | 121.6 dB | -1.6 dB |
| tt, as above with gmf R doubled | 1.000 | 14.8 | 51.4 dB | 214 Hz | 122.4 dB | -0.8 dB |
| tt, as above with Af at OSR | 1.000 | 14.8 | 54.0 dB | 159 Hz | 122.3 dB | -0.8 dB |
| tt, as above with the second pole doubled | 1.000 | 14.8 | 54.0 dB | 159 Hz | 122.5 dB | -0.7 dB |
| transfer at the least feedback gain | 0.978 | 5.4 | 47.8 dB | 316 Hz | 120.4 dB | -2.7 dB |
| least feedback gain, C scaled to restore the unity-gain frequency | 1.000 | 5.4 | 47.8 dB | 324 Hz | 120.7 dB | -2.4 dB |
| least feedback gain, as above with gmf R doubled | 1.000 | 10.8 | 47.8 dB | 324 Hz | 121.7 dB | -1.5 dB |
| least feedback gain, as above with Af at OSR | 1.000 | 10.8 | 54.0 dB | 159 Hz | 122.0 dB | -1.1 dB |
| least feedback gain, as above with the second pole doubled | 1.000 | 10.8 | 54.0 dB | 159 Hz | 122.4 dB | -0.8 dB |

At tt the integrator's unity-gain frequency Af p1 is 0.853 of the G fs / (2 pi) of equation 3 and gmf R is 7.4. The integrator's resistance is R + 1/gmf, not R, so at this point its time constant is 1.172 times the intended one. C of 3.41 pF in place of 4 pF, or R of 417 kohm in place of 500 kohm (R + 1/gmf scaled by 0.853), restores it and puts the floor 1.6 dB under the ideal loop. Doubling gmf R as well, to 14.8, puts the floor within 1 dB of the ideal loop (-0.8 dB), and Af raised to OSR on top of that puts it within 1 dB of the ideal loop (-0.8 dB).

At the least feedback gain the integrator's unity-gain frequency Af p1 is 0.978 of the G fs / (2 pi) of equation 3 and gmf R is 5.4. The integrator's resistance is R + 1/gmf, not R, so at this point its time constant is 1.023 times the intended one. C of 3.91 pF in place of 4 pF, or R of 487 kohm in place of 500 kohm (R + 1/gmf scaled by 0.978), restores it and puts the floor 2.4 dB under the ideal loop. Doubling gmf R as well, to 10.8, puts the floor 1.5 dB under the ideal loop, and Af raised to OSR on top of that puts it 1.1 dB under the ideal loop.

Doubling the second pole as well, to 3.58 MHz at tt and 3.21 MHz at the least feedback gain, puts the floor within 1 dB of the ideal loop (-0.7 dB) at tt and within 1 dB of the ideal loop (-0.8 dB) at the least feedback gain. The second pole is the DDA's own, set by its output load and the UGF of the feedback pair.

The unity-gain frequency moves with the corner, because R and C move with it and gmf with the bias, so C can restore it at one corner only. gmf R doubles at the same R with twice gmf, or at the same gmf with R doubled and C halved, which is the 1 Mohm and 2 pF point of the area front. The next point on the front must therefore keep R + 1/gmf times C at Ts/G and raise gmf R where the floor must come back.

The reference paper takes the loss from the leak to be small when A is near OSR or above (Section III.A). The built Af is 51.4 dB (372) at tt and 47.8 dB (246) at the least feedback gain, against OSR = 500. The leak moves the first noise-transfer zero from DC to the pole p1, and over a band B the noise then rises by 10 log10(1 + (5/3)(p1/B)^2), which is 0.24 dB at tt (183 Hz) and 0.67 dB at the least feedback gain (316 Hz). With Af at OSR and the unity-gain frequency restored the pole is 159 Hz and the rise 0.18 dB. One standard error of a floor, from the scatter of its 68 runs, is 0.28 dB at most, so the difference of two floors is known to about 0.4 dB. At tt Af at OSR gains -0.1 dB of floor in the model and +0.14 dB by the formula, which agree within 0.8 dB. At the least feedback gain Af at OSR gains +0.3 dB of floor in the model and +0.52 dB by the formula, which agree within 0.8 dB.

## SNR against N and level

SNR in dB with the white noise of integ_noise:

| N | -50 dBFS | -40 dBFS | -30 dBFS | -20 dBFS | -10 dBFS | -6 dBFS | -4 dBFS | -3 dBFS | -2 dBFS | -1 dBFS | -0.5 dBFS | 0 dBFS | peak | overload |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 25.9 | 35.9 | 45.9 | 55.9 | 65.9 | 69.9 | 71.9 | 72.9 | 73.9 | 74.9 | 75.4 | 74.6 | 75.4 dB at -0.5 dBFS | -0.5 dBFS |
| 2 | 19.9 | 29.9 | 39.9 | 49.9 | 59.9 | 63.9 | 65.9 | 66.9 | 67.9 | 68.9 | 69.4 | 69.7 | 69.4 dB at -0.5 dBFS | -0.5 dBFS |
| 4 | 13.9 | 23.9 | 33.9 | 43.9 | 53.9 | 57.9 | 59.9 | 60.9 | 61.9 | 62.9 | 63.4 | 63.9 | 63.4 dB at -0.5 dBFS | -0.5 dBFS |
| 8 | 7.9 | 17.9 | 27.9 | 37.9 | 47.9 | 51.9 | 53.9 | 54.9 | 55.9 | 56.9 | 57.3 | 57.8 | 57.3 dB at -0.5 dBFS | -0.5 dBFS |

SNR in dB with the chopped in-band noise:

| N | -50 dBFS | -40 dBFS | -30 dBFS | -20 dBFS | -10 dBFS | -6 dBFS | -4 dBFS | -3 dBFS | -2 dBFS | -1 dBFS | -0.5 dBFS | 0 dBFS | peak | overload |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 28.8 | 38.8 | 48.8 | 58.8 | 68.8 | 72.8 | 74.8 | 75.8 | 76.8 | 77.8 | 78.3 | 77.7 | 78.3 dB at -0.5 dBFS | -0.5 dBFS |
| 2 | 22.8 | 32.7 | 42.7 | 52.7 | 62.7 | 66.7 | 68.7 | 69.7 | 70.7 | 71.7 | 72.2 | 72.0 | 72.2 dB at -0.5 dBFS | -0.5 dBFS |
| 4 | 16.7 | 26.7 | 36.7 | 46.7 | 56.7 | 60.7 | 62.7 | 63.7 | 64.7 | 65.7 | 66.2 | 66.3 | 66.2 dB at -0.5 dBFS | -0.5 dBFS |
| 8 | 10.7 | 20.7 | 30.7 | 40.7 | 50.7 | 54.7 | 56.7 | 57.7 | 58.7 | 59.7 | 60.2 | 60.7 | 60.2 dB at -0.5 dBFS | -0.5 dBFS |

SNR in dB of the built integrator (transfer at the least feedback gain, clip and chopped noise):

| N | -50 dBFS | -40 dBFS | -30 dBFS | -20 dBFS | -10 dBFS | -6 dBFS | -4 dBFS | -3 dBFS | -2 dBFS | -1 dBFS | -0.5 dBFS | 0 dBFS | peak | overload |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 28.9 | 38.9 | 48.9 | 58.9 | 68.9 | 72.9 | 74.9 | 75.9 | 76.9 | 77.9 | 78.4 | 78.4 | 78.4 dB at -0.5 dBFS | -0.5 dBFS |
| 2 | 22.9 | 32.9 | 42.9 | 52.9 | 62.9 | 66.9 | 68.9 | 69.9 | 70.9 | 71.9 | 72.4 | 72.7 | 72.4 dB at -0.5 dBFS | -0.5 dBFS |
| 4 | 16.9 | 26.9 | 36.9 | 46.9 | 56.9 | 60.9 | 62.9 | 63.9 | 64.9 | 65.9 | 66.4 | 66.7 | 66.4 dB at -0.5 dBFS | -0.5 dBFS |
| 8 | 10.9 | 20.9 | 30.9 | 40.9 | 50.9 | 54.9 | 56.9 | 57.9 | 58.9 | 59.9 | 60.4 | 60.7 | 60.4 dB at -0.5 dBFS | -0.5 dBFS |

## Range of N

| N | full scale at the sensor input | SQNR, ideal | SNR, white noise | SNR, chopped noise | SNR, built | SNR, built, for the full-scale sensor of N = 1 |
|---|---|---|---|---|---|---|
| 1 | 16.59 mV | 123.2 dB | 75.9 dB | 78.8 dB | 78.9 dB | 78.9 dB |
| 2 | 8.29 mV | 123.2 dB | 69.9 dB | 72.8 dB | 72.9 dB | 78.9 dB |
| 4 | 4.15 mV | 123.2 dB | 63.9 dB | 66.7 dB | 66.9 dB | 78.9 dB |
| 8 | 2.07 mV | 123.2 dB | 57.9 dB | 60.7 dB | 60.9 dB | 79.0 dB |

Each figure is the floor defined above, the S(Q)NR of a full-scale sine, with n of the transfer at tt for the full scale. The integrator's noise is referred to the sensor input and does not scale with N, while the full scale at the sensor input falls as 1/N. The SNR of a full-scale sine of the built integrator holds within 1 dB of its value at N = 1 at N = 1 only (at N = 1 only with the white noise alone, at N = 1 only with the chopped noise alone), and falls by 18.0 dB from N = 1 to N = 8. The SQNR of the ideal loop holds within 1 dB up to N = 8. For a sensor of fixed amplitude the SNR of the built integrator spans 0.0 dB over N, so the gain N brings a small sensor signal to the loop's full range without a loss of SNR, but without a gain either once the integrator's noise exceeds the quantization noise. The reference paper's Table III shows the same fall with device noise: 80.1 dB at a feedback of 100 mV, 76.5 dB at 50 mV and 71.3 dB at 20 mV, each at -3 dBFS.

![Output spectra](loop_spectrum.png)

The model ran 2370 runs of 266240 clock periods in 25.9 s on 8 processes.
