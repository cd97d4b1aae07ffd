* MIM capacitors at 2.4 GHz
* Each top plate is driven by 1 V AC with its bottom plate grounded, and C = Im(Y)/w.

* DEVICES
Vunit unit_top 0 dc 0 ac 1
Xunit unit_top 0 mim
Vcouple couple_top 0 dc 0 ac 1
Xcouple couple_top 0 mim_couple
Vtank tank_top 0 dc 0 ac 1
Xtank tank_top 0 mim_tank

.control
set num_threads=1
ac lin 1 2.4g 2.4g

* the source current flows into its plus node, so Y = -i(V)
let unit_ff = real(-imag(i(Vunit))/(2*pi*frequency)*1e15)
let couple_pf = real(-imag(i(Vcouple))/(2*pi*frequency)*1e12)
let tank_ff = real(-imag(i(Vtank))/(2*pi*frequency)*1e15)
print unit_ff couple_pf tank_ff

* batch mode deletes the rawfile at its end unless the script quits first
write
quit
.endc

.end
