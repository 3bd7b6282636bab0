kind = "pair"
placement = "DABBAD/DBAABD/DABBAD"

[unit]
device = "pfet_01v8_lvt"
w = 1.235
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
net = "VDD"

[ring]
kind = "ntap"
net = "VDD"
