# Synthetic rppd rows for the body size check. Every segment is drawn at w by l, on a 1 nm grid.
# longer and wider change the drawn body of a segment, by its index, by a number of nm; the
# netlist keeps the nominal size. drop leaves a segment out of the layout, extra draws one more.
w = 0.5
l = 4.0
segments = 3

[[case]]
name = "as drawn"
expect = "pass"
worst_nm = 0.0

[[case]]
name = "2 nm longer"
longer = [[1, 2]]
expect = "pass"
worst = 1
worst_nm = 2.0

[[case]]
name = "3 nm longer, just past the tolerance"
longer = [[1, 3]]
expect = "fail"
worst = 1
worst_nm = 3.0

[[case]]
name = "10 nm longer"
longer = [[0, 10]]
expect = "fail"
worst = 0
worst_nm = 10.0

[[case]]
name = "3 nm shorter"
longer = [[2, -3]]
expect = "fail"
worst = 2
worst_nm = 3.0

[[case]]
name = "3 nm wider"
wider = [[2, 3]]
expect = "fail"
worst = 2
worst_nm = 3.0

[[case]]
name = "unequal, larger on the second"
longer = [[0, 1], [1, 2]]
expect = "pass"
worst = 1
worst_nm = 2.0

[[case]]
name = "unequal, larger on the first"
longer = [[0, 2], [1, 1]]
expect = "pass"
worst = 0
worst_nm = 2.0

[[case]]
name = "unequal past the tolerance, larger on the second"
longer = [[0, 4], [1, 7]]
expect = "fail"
worst = 1
worst_nm = 7.0

[[case]]
name = "unequal past the tolerance, larger on the first"
longer = [[0, 7], [1, 4]]
expect = "fail"
worst = 0
worst_nm = 7.0

[[case]]
name = "a segment missing"
drop = 1
expect = "fail"
worst_nm = 0.0

[[case]]
name = "a segment more"
extra = true
expect = "fail"
worst_nm = 0.0
