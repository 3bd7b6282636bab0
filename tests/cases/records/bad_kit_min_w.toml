name = "bad_kit_min_w"
kind = "pair"
placement = "DABBAD/DBAABD"

[unit]
device = "nfet_01v8_lvt"
w = 0.4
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
