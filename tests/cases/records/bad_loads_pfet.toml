kind = "loads"
placement = "DABBAD"

[unit]
device = "pfet_01v8_lvt"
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
net = "VDD"

[ring]
kind = "ntap"
net = "VDD"
