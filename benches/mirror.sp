Tail mirror: ratio at 0.3 V and 1.0 V on OUT, and the headroom left at the IREF pin

* The chip's bias generator sources IREF from VDD. VSENSE reads the current it delivers.
* The stage's own bias cell sets the cascode gates from VDD.
XDUT iref cascode out 0 mirror
XBIAS vdd gate cascode 0 bias
VVDD vdd 0 {vdd}
IREF vdd sense {iref}
VSENSE sense iref 0
VOUT out 0 0.3

.control
set num_threads=1

* OUT at the stage's lowest SRC, slow corner headroom
op
let ratio = -i(vout) / (200 * i(vsense))
let error = 100 * (ratio - 1)
let headroom = v(vdd) - v(iref)
let cascode = v(cascode)
echo "ratio_0v3 = $&ratio"
echo "ratio_err_0v3_pct = $&error"
echo "iref_headroom_v = $&headroom"
echo "cascode_v = $&cascode"

* OUT well up
alter vout dc = 1.0
op
let ratio = -i(vout) / (200 * i(vsense))
let error = 100 * (ratio - 1)
echo "ratio_1v0 = $&ratio"
echo "ratio_err_1v0_pct = $&error"
quit
.endc

.end
