kind = "quad"
placement = "DABCBAD"

[unit]
device = "pfet_01v8_lvt"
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
[device.C]
d = "OUTX"
g = "OUTX"
s = "A"
[dummy]
net = "A"

[ring]
kind = "ntap"
net = "A"
