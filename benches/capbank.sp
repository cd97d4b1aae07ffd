* Tuning bank capacitance and loss over the 16 codes at 2.4 GHz

* SOURCES
* Both outputs sit at VDD as on the tank, each driven by half of 1 V differential.
.param t0=0 t1=0 t2=0 t3=0
Vp outp 0 dc {vdd} ac 0.5
Vn outn 0 dc {vdd} ac -0.5
Vt0 tune0 0 {t0*vdd}
Vt1 tune1 0 {t1*vdd}
Vt2 tune2 0 {t2*vdd}
Vt3 tune3 0 {t3*vdd}
Xdut outp outn tune0 tune1 tune2 tune3 0 capbank

.control
set num_threads=1
let c = vector(16)
let g = vector(16)

* CODES
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alterparam t0 = $&b0
  alterparam t1 = $&b1
  alterparam t2 = $&b2
  alterparam t3 = $&b3
  reset
  ac lin 1 2.4g 2.4g
  * 1 V across the bank; each source's current flows into its plus node
  let y = (i(Vn) - i(Vp))/2
  let c[code] = real(imag(y)/(2*pi*frequency))
  let g[code] = real(real(y))
  let code = code + 1
end
setplot const

* FIGURES
* A differential Cd counts 2 Cd per side, and a differential conductance Gd is 1/(2 Gd) per side.
let index = 0
while index < 16
  set name = "$&index"
  let c_code{$name}_ff = c[index]*1e15
  print c_code{$name}_ff
  let index = index + 1
end
let lsb = (c[15] - c[0])/15
let steps = vector(15)
let index = 1
while index < 16
  set name = "$&index"
  let step_code{$name}_lsb = (c[index] - c[index - 1])/lsb
  let steps[index - 1] = step_code{$name}_lsb
  print step_code{$name}_lsb
  let index = index + 1
end
let step_min_lsb = vecmin(steps)
let c_off_ff = c[0]*1e15
let span_pct = 100*2*(c[15] - c[0])/1.76e-12
let rp_min_kohm = 1/(2*vecmax(g))/1000
print step_min_lsb c_off_ff span_pct rp_min_kohm

* batch mode deletes the rawfile at its end unless the script quits first
write
quit
.endc

.end
