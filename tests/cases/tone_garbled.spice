* tone with a garbled amplitude
.param tone_hz=200k tone_peak=25x
