* tone without its amplitude
.param tone_hz=200k
