kind = "split"
placement = "DABBAD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.35

[device.A]
d = "OUTN"
g = "INP"
s = "VSS"
[device.B]
d = "OUTP"
g = "INN"
s = "S2"
[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
