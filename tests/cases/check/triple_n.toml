name = "check_triple_n"
kind = "mirror"
placement = "DABCCBAD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.35

[device.A]
d = "IN"
g = "IN"
s = "VSS"

[device.B]
d = "DB"
g = "IN"
s = "VSS"

[device.C]
d = "DC"
g = "IN"
s = "VSS"

[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
