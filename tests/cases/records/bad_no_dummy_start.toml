name = "bad_no_dummy_start"
kind = "pair"
placement = "DABBAD/ABAABD"

[unit]
device = "nfet_01v8_lvt"
w = 2.0
l = 0.5

[device.A]
d = "DA"
g = "GA"
s = "S"

[device.B]
d = "DB"
g = "GB"
s = "S"

[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
