kind = "mirror"
placement = "DBBABBD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5

[device.A]
d = "IN"
g = "IN"
s = "VSS"
[device.B]
d = "OUT"
g = "G2"
s = "VSS"
[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
