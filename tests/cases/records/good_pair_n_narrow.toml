name = "good_pair_n_narrow"
kind = "pair"
placement = "DABD"

[unit]
device = "nfet_01v8_lvt"
w = 0.42
l = 0.35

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
