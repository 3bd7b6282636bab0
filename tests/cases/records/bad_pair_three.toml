kind = "pair"
placement = "DABCCBAD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5

[device.A]
d = "DA"
g = "GA"
s = "S"
[device.B]
d = "DB"
g = "GB"
s = "S"
[device.C]
d = "DC"
g = "GC"
s = "S"
[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
