# test case: asymmetric two-input function (see rk_case_anb.spice)
kind = "comb"
kit = ""
[function]
Y = "A & !B"
