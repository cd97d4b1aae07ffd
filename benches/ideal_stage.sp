* Ideal truncated-cosine stage
* Study deck, not a signed-off block. The current source and switches are ideal, so there is no
* knee and the drain may swing below ground; rload sets only the swing of each harmonic.

.param angle=120 rload=435
.param freq=1.2g imax=10m vdd=1.2
.param phi={angle*3.141592653589793/360}

* SUPPLY AND LOAD
Vsup vdd 0 {vdd}
Rload vdd drain {rload}

* DRIVE
* cos(wt) - cos(phi), positive while the device conducts
Vdrive drive 0 sin({-cos(phi)} 1 {freq} 0 0 90)

* SWITCHED CURRENT SOURCE
* Son steers the source into the drain while the drive is positive, Soff returns it to ground
* otherwise, so neither switch ever opens in series with the source.
Gtail tail 0 drive 0 {imax/(1-cos(phi))}
Son drain tail drive 0 ideal
Soff tail 0 0 drive ideal
.model ideal sw(vt=0 vh=0 ron=1m roff=1e12)

.csparam freq={freq}
.csparam vdd={vdd}

.control
set num_threads=1

* two periods, Fourier over the second
tran 0.1p 1.6666667n 0 0.1p
set fourgridsize=4096
fourier $&freq i(Vsup) v(vdd,drain)
let supply = fourier11
let across = fourier12

* HARMONICS, n = 0 to 9
* current: supply current drawn from VDD, A (n = 0 is I0)
* load: voltage across the load, V peak
* efficiency: power of harmonic n in the load over VDD times I0
setplot new
let harmonic = tran1.supply[0]/$&freq
let current = abs(tran1.supply[1])
let load = tran1.across[1]
let efficiency = 0.5*load*current/($&vdd*current[0])
let efficiency[0] = 0
setscale harmonic
print harmonic current load efficiency

* batch mode deletes the rawfile at its end unless the script quits first
write
quit
.endc

.end
