.param c_value = 1p
