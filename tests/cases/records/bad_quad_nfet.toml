kind = "quad"
placement = "DABBAD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5

[device.A]
d = "OUTP"
g = "OUTP"
s = "A"
[device.B]
d = "OUTN"
g = "OUTN"
s = "A"
[dummy]
net = "A"

[ring]
kind = "ptap"
net = "A"
