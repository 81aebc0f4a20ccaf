# Integrator area front

Written by `python -m biaswright.area` (`make area`); do not edit.

The chosen point is fs = 1 MHz, R = 500 kohm and C = 4 pF, priced at 24,555 um2. A point is kept when the engine sizes it, the noise at the slow corner is at most 0.9 times the row, the UGF at the slow corner reaches the row or fs, whichever is higher, every binding row holds in the tables, and a halved feedback tail falls below the UGF row. The current is the most that the DDA draws at tt and at the slow corner.

![Area over R and fs](area_front.png)

| fs (MHz) | R (kohm) | C (pF) | DDA (um2) | R (um2) | C (um2) | Total (um2) | Noise (nV/rtHz) | UGF (MHz) | Halved tail (MHz) | Current (uA) | Kept |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| 0.5 | 50 | 80 | 11,949 | 531 | 125,241 | 154,087 | 57.9 | 1.61 | 0.03 | 26.2 | yes |
| 0.5 | 100 | 40 | 8,168 | 955 | 63,627 | 81,952 | 57.5 | 1.44 | 0.09 | 17.4 | yes |
| 0.5 | 150 | 26.7 | 9,757 | 1,380 | 43,008 | 61,301 | 55.4 | 1.46 | 0.52 | 21.9 | yes |
| 0.5 | 200 | 20 | 9,593 | 1,805 | 32,525 | 49,954 | 56.5 | 1.43 | 0.65 | 21.9 | yes |
| 0.5 | 300 | 13.3 | 10,467 | 2,654 | 22,197 | 40,402 | 55.6 | 1.37 | 0.73 | 21.9 | yes |
| 0.5 | 400 | 10 | 9,533 | 3,503 | 16,765 | 34,279 | 59.1 | 1.38 | 0.76 | 21.9 | yes |
| 0.5 | 500 | 8 | 9,533 | 4,352 | 13,752 | 31,877 | 60.3 | 1.39 | 0.79 | 21.9 | yes |
| 0.5 | 700 | 5.71 | 9,533 | 6,051 | 10,055 | 29,659 | 62.5 | 1.40 | 0.80 | 21.9 | yes |
| 0.5 | 1000 | 4 | 9,533 | 8,598 | 7,197 | 29,313 | 65.7 | 1.41 | 0.81 | 21.9 | yes |
| 0.5 | 1500 | 2.67 | 10,467 | 12,845 | 5,095 | 32,731 | 66.7 | 1.43 | 0.83 | 21.9 | yes |
| 0.5 | 2000 | 2 | 10,467 | 17,091 | 3,825 | 36,034 | 70.8 | 1.43 | 0.83 | 21.9 | yes |
| 1 | 50 | 40 | 11,949 | 531 | 63,627 | 85,642 | 57.9 | 1.60 | 0.07 | 26.2 | no: ss_wcs temp=125 vdd=1.067 vicm=0.2: dda_gain 59.96 dB; Ai at the slow corner is 59.96 dB, under 60 dB |
| 1 | 100 | 20 | 7,325 | 955 | 32,525 | 46,448 | 56.9 | 1.61 | 0.26 | 17.4 | yes |
| 1 | 150 | 13.3 | 9,757 | 1,380 | 22,197 | 38,154 | 55.4 | 1.46 | 0.49 | 21.9 | yes |
| 1 | 200 | 10 | 9,593 | 1,805 | 16,765 | 32,415 | 56.5 | 1.43 | 0.63 | 21.9 | yes |
| 1 | 300 | 6.67 | 9,593 | 2,654 | 11,511 | 27,526 | 58.0 | 1.49 | 0.77 | 21.9 | yes |
| 1 | 400 | 5 | 9,533 | 3,503 | 8,738 | 25,323 | 59.1 | 1.38 | 0.76 | 21.9 | yes |
| 1 | 500 | 4 | 9,533 | 4,352 | 7,197 | 24,555 | 60.3 | 1.40 | 0.78 | 21.9 | yes |
| 1 | 700 | 2.86 | 10,467 | 6,051 | 5,399 | 25,481 | 59.5 | 1.42 | 0.81 | 21.9 | yes |
| 1 | 1000 | 2 | 10,467 | 8,598 | 3,825 | 26,562 | 62.3 | 1.43 | 0.83 | 21.9 | yes |
| 1 | 1500 | 1.33 | 10,467 | 12,845 | 2,734 | 30,065 | 66.7 | 1.44 | 0.83 | 21.9 | yes |
| 1 | 2000 | 1 | 10,467 | 17,091 | 2,171 | 34,153 | 70.8 | 1.44 | 0.84 | 21.9 | yes |
| 2 | 50 | 20 | 8,991 | 531 | 32,525 | 47,832 | 59.4 | 2.89 | 0.47 | 19.4 | yes |
| 2 | 100 | 10 | 10,476 | 955 | 16,765 | 32,459 | 57.8 | 2.75 | 1.35 | 21.6 | no: a halved feedback tail still gives 1.35 MHz |
| 2 | 150 | 6.67 | 10,476 | 1,380 | 11,511 | 27,098 | 60.7 | 2.85 | 1.58 | 21.6 | no: a halved feedback tail still gives 1.58 MHz |
| 2 | 200 | 5 | 10,354 | 1,805 | 8,738 | 24,359 | 66.7 | 2.74 | 1.59 | 21.6 | no: a halved feedback tail still gives 1.59 MHz |
| 2 | 300 | 3.33 | 10,354 | 2,654 | 6,153 | 22,433 | 70.7 | 2.77 | 1.65 | 21.6 | no: a halved feedback tail still gives 1.65 MHz |
| 2 | 400 | 2.5 | 11,630 | 3,503 | 4,621 | 23,103 | 66.3 | 2.83 | 1.71 | 27.9 | no: a halved feedback tail still gives 1.71 MHz |
| 2 | 500 | 2 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 2 | 700 | 1.43 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 2 | 1000 | 1 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 2 | 1500 | 0.667 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 2 | 2000 | 0.5 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 50 | 10 | 18,978 | 531 | 16,765 | 41,481 | 59.2 | 5.31 | 3.32 | 42.3 | no: a halved feedback tail still gives 3.32 MHz; tt temp=125 vdd=1.067 vicm=0.2: dda_gain 59.83 dB; ss_wcs temp=125 vdd=1.067 vicm=0.2: dda_gain 59.81 dB; ss_wcs temp=125 vdd=1.067 vicm=0.4: dda_gain 59.98 dB; ff_bcs temp=125 vdd=1.067 vicm=0.2: dda_gain 59.71 dB; Ai at the slow corner is 59.81 dB, under 60 dB |
| 4 | 100 | 5 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 150 | 3.33 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 200 | 2.5 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 300 | 1.67 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 400 | 1.25 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 500 | 1 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 700 | 0.714 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 1000 | 0.5 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 1500 | 0.333 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
| 4 | 2000 | 0.25 | | | | | | | | | not sized: no feedback pair meets the UGF rule within the Cgg,f bound |
