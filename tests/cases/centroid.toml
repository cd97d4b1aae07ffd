# Synthetic rows for the gate centroid measurement. One letter per finger, '-' a dummy on VSS.
# shift moves fingers, by their index in the row, by a number of nm; swap exchanges two fingers.
row = "-ABBAABBAABBAABBAABBA-"
pitch = 0.5
w = 1.0
l = 0.13
nets = ["A", "B"]

[[case]]
name = "centred"
expect = "pass"
worst_nm = 0.0

[[case]]
name = "one grid step"
shift = [[1, 50]]
expect = "pass"
worst = "A"
worst_nm = 5.0

[[case]]
name = "just past one grid step"
shift = [[1, 55]]
expect = "fail"
worst = "A"
worst_nm = 5.5

[[case]]
name = "unequal, larger on B"
shift = [[1, 30], [2, -40]]
expect = "pass"
worst = "B"
worst_nm = 4.0

[[case]]
name = "unequal, larger on A"
shift = [[1, -40], [2, 30]]
expect = "pass"
worst = "A"
worst_nm = 4.0

[[case]]
name = "unequal past the limit, larger on B"
shift = [[1, 30], [2, -70]]
expect = "fail"
worst = "B"
worst_nm = 7.0

[[case]]
name = "unequal past the limit, larger on A"
shift = [[1, -70], [2, 30]]
expect = "fail"
worst = "A"
worst_nm = 7.0

[[case]]
name = "one finger swapped"
swap = [1, 2]
expect = "fail"
worst_nm = 50.0

[[case]]
name = "shift on the dummy only"
shift = [[0, -20]]
expect = "fail"
worst_nm = 10.0
