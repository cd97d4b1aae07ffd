Known tones across the 100 ohm differential load, written as the stage benches write theirs

* TONES
* Ideal sources in series set V(OUTP)-V(OUTN) whatever the load draws.
Vcarrier outp a sin(0 0.3 2.4g)
Vfund a b sin(0 0.3m 1.2g)
Vlower b c sin(0 1m 2.39g)
Vupper c outn sin(0 3m 2.41g)
Rload outp outn 100
Rref outn 0 1k

* SUPPLY
* The 1 mA source stands for the two tank inductor currents.
Vdd supply 0 1.2
Vsense supply tank 0
Itank tank 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TABLES
* Both tables span 100 ns, whole periods of every tone: over a shorter window such as
* 20 ns the sidebands leak into the 1.2 and 2.4 GHz figures.
tran 1p 110n 10n 5p
linearize
let vd = v(outp) - v(outn)
let il = i(vsense)
let vdd = v(supply)
wrdata drive.txt vd il vdd
wrdata ripple.txt vd
quit
.endc

.end
