# towchannelfilter datasheet

Third-order Gm-C low-pass filter, body-driven pfet_01v8_lvt transconductors, SKY130, 0.6 V.
Every figure is from the CI run `signoff run signoff/towchannelfilter.toml` unless another run is
named. In it the gyrator is its extraction from layout/gyrator.py and every other block is the
schematic with junction areas and estimated wire loads. The plots are from `make run` (typical)
and doc/plots.py.

## Pins

| pin | function | level |
|---|---|---|
| vdd, vss | supply | 0.57 to 0.63 V |
| inp, inn | differential input (each an n-well), drive through up to 1 kOhm a side | CM = vcm, 100 mVpp differential full scale |
| outp, outn | differential output, for a 0.5 pF load a side | CM = vcm |
| vcm | vdd - 0.2 V from outside; wells and CMFB references only | junction leakage only |
| iref | bias reference sunk by the IP | 1.0 uA; the pin sits at 0.32 to 0.42 V (function bench) |
| d5..d0 | cutof## Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cutoff at code 0 / 63 (MHz) | 0.623 / 2.833 | 0.568 / 2.578 | 0.710 / 2.967 |
| code nearest 1.0 / 2.0 MHz | 10 / 38 | 13 / 44 | 7 / 34 |
| largest adjacent step | 6.26% | 6.23% | 5.75% |
| attenuation at 3 fc, worst code | 25.21 dB | 25.11 dB | 25.02 dB |
| gain at 200 kHz, code 32 | -3.48 dB | -3.41 dB | -3.69 dB |
| THD, 100 mVpp 200 kHz, worse code | -51.6 dBc | -53.4 dBc | -50.1 dBc |
| input noise at 100 kHz, worse code | 213.8 nV/rtHz | | |
| supply power at the 2 MHz code (iref included) | 60.9 uW | | |
| CM loop phase margin, worst | 58.9 deg | 57.9 deg | 59.3 deg |
| differential output offset, sigma of 20 samples | 7.20 mV | | |
| gyrator area (drawn) | 30,554 um^2 (136.6 x 223.7 um) | | |

Conditions: tt is tt, 0.60 V, 27 C; ss_cold is ss, 0.57 V, 0 C, res and cap low; ff_hot is ff,
0.63 V, 70 C, res and cap high. Inputs through 1 kOhm from vcm, 0.5 pF on each output, code pins
through 1 kOhm. Noise, power and offset are held at typical only by the specification, so the CI
run makes them there alone. The gyrator alone (signoff/gyrator.toml, extracted): L = +5.20 mH tt,
+5.39 mH ss_cold, +4.95 mH ff_hot at 100 kHz. The code nearest a target is the one whose cutoff is
nearest in ratio. The crossings are in doc/records.md.

The cutoff scales with iref, and the code range covers 1.0 to 2.0 MHz at every corner and
crossing run for iref from 0.95 to 1.15 uA (make irefrange). The top codes compress at the slow
cold corners, where the DAC's units leave saturation (vbp 83 mV at code 63 at ss 0.57 V 0 C,
38 mV at sf 0.57 V 0 C), but every step still rises.

The drawn gyrator:

![gyrator layout](gyrator_layout.png)

mV at code 63), but every step
still rises.

## Plots

Response at every eighth code and the cutoff against code (typical):

![response](response.png)

From power-up at code 32 with a 200 kHz tone and a 50 mV common-mode kick at 70 us (typical):

![power-up](powerup.png)
