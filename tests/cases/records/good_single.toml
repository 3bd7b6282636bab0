kind = "single"
placement = "DAAD"

[unit]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.5

[device.A]
d = "VICM"
g = "VICM"
s = "SREP"
[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
