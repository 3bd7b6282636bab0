kind = "pair"
placement = "DABBAD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5

[device.A]
d = "DA"
g = "GA"
s = "S1"
[device.B]
d = "DB"
g = "GB"
s = "S2"
[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
