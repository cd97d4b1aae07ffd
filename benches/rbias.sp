rbias resistance from PLUS to MINUS with the body at ground

* SOURCES
* MINUS is held at ground through a 0 V source that reads the current.
Vplus plus 0 0.1
Vminus minus 0 0
Xdut plus minus 0 rbias

.control
set num_threads=1
op
let r_kohm = (v(plus) - v(minus)) / i(vminus) / 1000
print r_kohm
quit
.endc

.end
