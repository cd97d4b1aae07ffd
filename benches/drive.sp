* Doubler under quadrature drive: power, fundamental rejection, supply current and IREF headroom

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref {iref}

* DRIVE
* Each phase is the 1.2 GHz sine delayed by phase/360 of its period, so every coupling
* capacitor starts at its steady charge.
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

* CODE
* 6, the code nearest 2.4 GHz at tt by the tune bench on the extracted stage
VT0 tune0 0 0
VT1 tune1 0 {vdd}
VT2 tune2 0 {vdd}
VT3 tune3 0 0

XDUT in0 in90 in180 in270 outp outn tune0 tune1 tune2 tune3 iref vdd 0 doubler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 ns to settle, then 24 periods of 1.2 GHz. On the extracted stage pout moved 0.018 dB
* between this window and one 40 ns later, and 10 ps steps stay within 0.05 dB of 5 ps.
tran 1p 30n 10n 10p
linearize v(vdd) v(iref) v(outp) v(outn) i(VDD) i(LP) i(LN)

* the last point repeats the first of the window
let last = length(time) - 2
let supply = -i(VDD)
let idd_ma = 1000*mean(supply[0,last])
let headroom = v(vdd) - v(iref)
let iref_headroom_v = mean(headroom[0,last])
print idd_ma iref_headroom_v

let vd = v(outp) - v(outn)
let il = i(LP) + i(LN)
let vdd = v(vdd)
wrdata drive.dat vd il vdd
.endc

.end
