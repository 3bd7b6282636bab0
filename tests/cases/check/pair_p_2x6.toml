name = "check_pair_p_2x6"
kind = "pair"
placement = "DABBAD/DBAABD"

[unit]
device = "pfet_01v8_lvt"
w = 1.5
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
net = "VDD"

[ring]
kind = "ntap"
net = "VDD"
