# towchannelfilter datasheet (first cut, schematic)

Third-order Gm-C low-pass filter, body-driven pfet_01v8_lvt transconductors, SKY130, 0.6 V.
Every figure is from the schematic (junction areas and estimated wire loads, no layout), made by
the CI run `signoff run signoff/towchannelfilter.toml` unless another run is named; the plots are
from `make run` (typical) and doc/plots.py.

## Pins

| pin | function | level |
|---|---|---|
| vdd, vss | supply | 0.57 to 0.63 V |
| inp, inn | differential input (each an n-well), drive through up to 1 kOhm a side | CM = vcm, 100 mVpp differential full scale |
| outp, outn | differential output, for a 0.5 pF load a side | CM = vcm |
| vcm | vdd - 0.2 V from outside; wells and CMFB references only | junction leakage only |
| iref | bias reference sunk by the IP | 1.0 uA; the pin sits at 0.32 to 0.42 V (function bench) |
| d5..d0 | cutoff code, d5 the MSB, static CMOS | 0 / vdd |

## Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cutoff at code 0 / 63 (MHz) | 0.803 / 3.096 | 0.740 / 2.534 | 0.846 / 3.082 |
| code nearest 1.0 / 2.0 MHz | 5 / 30 | 7 / 37 | 4 / 29 |
| largest adjacent step | 5.52% | 5.45% | 5.29% |
| attenuation at 3 fc, worst code | 26.56 dB | 26.87 dB | 26.12 dB |
| gain at 200 kHz | -2.07 dB | -1.76 dB | -2.46 dB |
| THD, 100 mVpp 200 kHz, worse code | -50.1 dBc | -49.1 dBc | -49.4 dBc |
| input noise at 100 kHz, 1 MHz code / 2 MHz code | 207.8 / 156.6 nV/rtHz | 195.3 / 144.8 (sim noise ss_cold) | 225.1 / 173.4 (sim noise ff_hot) |
| supply power at the 2 MHz code (iref included) | 54.9 uW | 47.5 uW (sim power ss_cold) | 64.7 uW (sim power ff_hot) |
| supply current at code 32 (function bench) | 95.3 uA | 77.1 uA | 109.0 uA |
| CM loop phase margin, worst | 63.1 deg | 60.3 deg | 62.7 deg |
| differential output offset, sigma of 20 samples | 7.14 mV | 7.19 mV (sim offset ss_cold) | 7.00 mV (sim offset ff_hot) |
| area | not drawn yet | | |

Conditions: tt is tt, 0.60 V, 27 C; ss_cold is ss, 0.57 V, 0 C, res and cap low; ff_hot is ff,
0.63 V, 70 C, res and cap high. Inputs through 1 kOhm from vcm, 0.5 pF on each output, code pins
through 1 kOhm. Noise and power are held at typical only by the specification; their other corners come from
`signoff sim signoff/towchannelfilter.toml B --corner C` (sim B C), schematic, and judge nothing.
The gyrator alone (sim gyrator C): L = +4.65 mH tt, +5.91 mH ss_cold, +4.43 mH ff_hot at 100 kHz. The code nearest a
target is the one whose cutoff is nearest in ratio.

The cutoff scales with iref: the code range covers the corners at 1.0 uA only. The top codes
compress at ss_cold, where the DAC's units leave saturation (vbp 36 mV at code 63), but every step
still rises.

## Plots

Response at every eighth code and the cutoff against code (typical):

![response](response.png)

From power-up at code 32 with a 200 kHz tone and a 50 mV common-mode kick at 70 us (typical):

![power-up](powerup.png)
