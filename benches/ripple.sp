* Doubler with 20 mVpp at 10 MHz on VDD: sidebands of the 2.4 GHz carrier

* SUPPLY AND REFERENCE
VDD vdd 0 sin({vdd} 10m 10meg)
IREF vdd iref {iref}

* DRIVE
.param period={1/1.2g}
VS0 s0 0 sin(0 0.6 1.2g 0)
VS90 s90 0 sin(0 0.6 1.2g {period/4})
VS180 s180 0 sin(0 0.6 1.2g {period/2})
VS270 s270 0 sin(0 0.6 1.2g {3*period/4})
RS0 s0 in0 50
RS90 s90 in90 50
RS180 s180 in180 50
RS270 s270 in270 50

* TANK AND LOAD
* 3.2 nH with the series loss of Q = 12 at 2.4 GHz, 2 pi f L / 12
.param rloss={2*3.141592653589793*2.4g*3.2n/12}
LP vdd tank_p 3.2n
RLP tank_p outp {rloss}
LN vdd tank_n 3.2n
RLN tank_n outn {rloss}
RLOAD outp outn 100

* CODE 6, as in the drive bench
VT0 tune0 0 0
VT1 tune1 0 {vdd}
VT2 tune2 0 {vdd}
VT3 tune3 0 0

XDUT in0 in90 in180 in270 outp outn tune0 tune1 tune2 tune3 iref vdd 0 doubler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 40 ns to settle, as in the drive bench, then exactly one 10 MHz period, so 2.39, 2.4 and
* 2.41 GHz fall on bins. After 20 ns the tail mirror was still settling, and the spur read
* about 1 dB better at tt than over later windows.
tran 1p 140n 40n 20p
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
wrdata ripple.dat vd
.endc

.end
