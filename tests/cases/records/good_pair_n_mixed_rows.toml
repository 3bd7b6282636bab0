name = "good_pair_n_mixed_rows"
kind = "pair"
placement = "DABAD/DBBBD/DABAD"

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
