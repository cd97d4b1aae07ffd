IREF pin voltage, stacked and self-biased cascode reference

* MODELS
* Defaults are the locked slow corner. For other corners, swap the section names with sed on the
* way in: ngspice cannot pick a .lib section from -D or .param, and an .if around two .lib lines loads both.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125

* SUPPLY
Vvdd vdd 0 1.08

* STACKED REFERENCE
Ia vdd pin_a 47.5u
XMCa pin_a pin_a mid_a 0 sg13_lv_nmos w=16u l=1u ng=8
XM1a mid_a mid_a 0 0 sg13_lv_nmos w=16u l=1u ng=8

* SELF-BIASED REFERENCE
Ib vdd pin_b 47.5u
* rppd near 4 kohm at typ, 27 C
XRb pin_b gate_b 0 rppd w=1u l=15.3u b=0
XMCb gate_b pin_b mid_b 0 sg13_lv_nmos w=16u l=1u ng=8
XM1b mid_b gate_b 0 0 sg13_lv_nmos w=16u l=1u ng=8

.control
set num_threads=1

* condition overrides
if $?vdd
  alter vvdd dc = $vdd
end
if $?iref
  alter ia dc = $iref
  alter ib dc = $iref
end
if $?tc
  option temp = $tc
end

op

* pin and headroom
let vdd_v = v(vdd)
let iref_each = -i(vvdd) / 2
let pin_stacked = v(pin_a)
let head_stacked = v(vdd) - v(pin_a)
let pin_self = v(pin_b)
let head_self = v(vdd) - v(pin_b)
let vr_self = v(pin_b) - v(gate_b)
print vdd_v iref_each
print pin_stacked head_stacked
print pin_self head_self vr_self
quit
.endc

.end
