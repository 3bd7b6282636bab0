kind = "loads"
placement = "DABBAD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.35

[device.A]
d = "A"
g = "A"
s = "OUTP"
[device.B]
d = "A"
g = "A"
s = "OUTN"
[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
