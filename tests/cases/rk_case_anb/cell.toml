# test case: asymmetric two-input function (see rk_case_anb.spice)
kind = "comb"
ports = ["A", "B", "Y", "VDD", "VSS"]
kit = ""
[function]
Y = "A & !B"
