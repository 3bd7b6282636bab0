kind = "split"
placement = "DABBAD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.35

[device.A]
d = "OUTN"
g = "IN"
s = "S1"
[device.B]
d = "OUTP"
g = "IN"
s = "S2"
[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
