# test case: D latch transparent on E high (see rk_case_dlatch.spice)
kind = "latch"
kit = ""
[latch]
enable = "E"
data_in = "D"
[function]
Q = "IQ"
