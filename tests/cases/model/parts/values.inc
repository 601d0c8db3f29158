.param r_value = 1k
.include more.inc
