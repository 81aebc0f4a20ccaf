# Gain check with the clocks running

Written by `python -m biaswright.gain_check` from `designs/integrator.json` and `build/signoff/integrator.sim.dda_ac/spec/values.csv`. Do not edit.

The integrator is simulated at tt, 27 C and 1.2 V with the choppers and the CMFB clocked at fs. Each run starts from the operating point with the clocks held and settles as a single exponential, whose final value is fitted to the output averaged over each clock period. Three runs at each input common mode give the DC gain from the signal input (50 uV step), the DC gain from the feedback input (250 uV step) and their ratio, the weight of the signal input against the feedback input. Two more runs repeat the signal gain with the CMFB clocked and the choppers held, which separates the CMFB's load from the choppers' share. The figures are compared with `dda_ac` at the same point, whose gain carries the CMFB's switched load as the resistor 1/(fs Cs) and whose ratio of gains is n = gmi/gmf. The tolerance is 1 dB on Ai with every clock running and 10% on the weight.

| vicm | Ai clocked | Ai, choppers held | Ai, clocks held | Ai in dda_ac | Af clocked | Af in dda_ac | weight | n | settling | state |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.2 V | 63.48 dB | 64.71 dB | 67.01 dB | 65.37 dB | 47.17 dB | 49.75 dB | 6.537 | 6.036 | 517 us | Ai 63.48 dB against 65.37 dB in dda_ac |
| 0.4 V | 63.64 dB | 64.91 dB | 67.32 dB | 65.62 dB | 47.37 dB | 50.03 dB | 6.511 | 6.019 | 529 us | Ai 63.64 dB against 65.62 dB in dda_ac |

## Output common mode

The CMFB charges Cs to the level `vbn` that the DDA's replica of a top source makes. At each of the 54 points of the specification, with the clocks running and both inputs at rest, the output common mode is read over the last 5 clock periods of a 60 us run. It lies -34.8 mV to +30.4 mV from `vcm`, at worst -34.8 mV at ff_bcs temp=125 vdd=1.2 vicm=0.4, outside the 30 mV that the output swing allows. 4 of the 54 points lie outside it.
