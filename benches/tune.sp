* Doubler tank over the 16 bank codes: differential impedance with the inductors and the load on

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref {iref}

* INPUTS
* the drive sources at rest, 50 ohm each
RS0 in0 0 50
RS90 in90 0 50
RS180 in180 0 50
RS270 in270 0 50

* TANK AND LOAD
* 3.2 nH with the series loss of Q = 12 at 2.4 GHz, 2 pi f L / 12
.param rloss={2*3.141592653589793*2.4g*3.2n/12}
LP vdd tank_p 3.2n
RLP tank_p outp {rloss}
LN vdd tank_n 3.2n
RLN tank_n outn {rloss}
RLOAD outp outn 100

* 1 A into OUTP and out of OUTN, so V(OUTP) - V(OUTN) is the differential impedance
ITEST outn outp dc 0 ac 1

* CODE, set by the control section: each TUNE input at 0 or at VDD
VT0 tune0 0 0
VT1 tune1 0 0
VT2 tune2 0 0
VT3 tune3 0 0

XDUT in0 in90 in180 in270 outp outn tune0 tune1 tune2 tune3 iref vdd 0 doubler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 25 MHz steps from 1.8 to 3.2 GHz, 2.4 GHz on a point; on the extracted stage no code moved
* more than 17 kHz against 5 MHz steps
*
* The code is set with alter on the TUNE sources, not with alterparam, whose reset reads the
* whole extracted netlist again for every code (about two thirds of the run). The operating
* point of the extracted stage is found only by gmin stepping: plain Newton from any start,
* the previous code's solution too, ran out of its iterations at every code, so noopiter goes
* to gmin stepping at once (design note Doubler stage, Extracted VSS and run time).
option noopiter
let vdd_dc = @vdd[dc]
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vt0 dc = b0 * vdd_dc
  alter vt1 dc = b1 * vdd_dc
  alter vt2 dc = b2 * vdd_dc
  alter vt3 dc = b3 * vdd_dc
  ac lin 57 1.8g 3.2g
  let z = v(outp) - v(outn)

  * keep each code's impedance in the const plot
  set sweep = $curplot
  set name = "$&code"
  setplot const
  let zr{$name} = real({$sweep}.z)
  let zi{$name} = imag({$sweep}.z)
  let code = code + 1
end

let frequency = real({$sweep}.frequency)
setscale frequency
wrdata tune.dat zr0 zi0 zr1 zi1 zr2 zi2 zr3 zi3 zr4 zi4 zr5 zi5 zr6 zi6 zr7 zi7 zr8 zi8 zr9 zi9 zr10 zi10 zr11 zi11 zr12 zi12 zr13 zi13 zr14 zi14 zr15 zi15
.endc

.end
