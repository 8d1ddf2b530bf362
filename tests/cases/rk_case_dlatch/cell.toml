# test case: D latch transparent on E high (see rk_case_dlatch.spice)
kind = "latch"
ports = ["D", "E", "Q", "VDD", "VSS"]
kit = ""
[latch]
enable = "E"
data_in = "D"
[function]
Q = "IQ"
