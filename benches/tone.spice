* full-scale test tone

* 100 mVpp differential at 200 kHz
* measure/tone.py reads this line, so the Python benches and the model use the same tone.
.param tone_hz=200k tone_peak=25m
