Parallel RLC tank over 16 capacitor codes, written as the tune bench writes its table

.param ltank=1n rseries=1 rload=200 cbase=3.8p cstep=80f
.param code=0

* TANK
* 1 A into OUTP and out of OUTN, so V(OUTP)-V(OUTN) reads as the differential impedance.
Iin outn outp dc 0 ac 1
Ctank outp outn {cbase + code*cstep}
Ltank outp mid {ltank}
Rseries mid outn {rseries}
Rload outp outn {rload}
Rref outn 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TABLE PLOT
* Each ac run opens a plot of its own, so its Z is copied into the first run's plot and the
* run is dropped.
let code = 0
ac lin 1601 1.6g 3.2g
set table = $curplot

* CODES
while code < 16
  alterparam code = $&code
  reset
  ac lin 1601 1.6g 3.2g
  set run = $curplot
  set name = "$&code"
  setplot $table
  let zr{$name} = real({$run}.v(outp) - {$run}.v(outn))
  let zi{$name} = imag({$run}.v(outp) - {$run}.v(outn))
  destroy $run
  let code = code + 1
end

wrdata tune.txt zr0 zi0 zr1 zi1 zr2 zi2 zr3 zi3 zr4 zi4 zr5 zi5 zr6 zi6 zr7 zi7 zr8 zi8 zr9 zi9 zr10 zi10 zr11 zi11 zr12 zi12 zr13 zi13 zr14 zi14 zr15 zi15
quit
.endc

.end
