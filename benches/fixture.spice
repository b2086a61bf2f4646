* filter testbench fixture

* Code and reference current
.param code=32
.param iref=1u

* Source resistors, 1 kOhm
rsp sp inp 1k
rsn sn inn 1k

* Code pins through 1 kOhm
* Each pin source follows vdd, so that the pins stay at CMOS levels while vdd ramps.
eb5 b5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
eb4 b4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
eb3 b3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
eb2 b2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
eb1 b1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
eb0 b0 0 vdd 0 {code-2*floor(code/2)}
rb5 b5 d5 1k
rb4 b4 d4 1k
rb3 b3 d3 1k
rb2 b2 d2 1k
rb1 b1 d1 1k
rb0 b0 d0 1k

* ADC load
cop outp 0 0.5p
con outn 0 0.5p
