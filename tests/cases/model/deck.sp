deck: title line of a test deck
.include parts/values.inc
r1 a 0 {r_value}
.end
