kind = "resistors"
placement = "DABBAD"

[unit]
device = "nokit_res"
l = 2.0

[device.A]
p = "PA"
n = "NA"
connect = "series"

[device.B]
p = "PB"
n = "NB"
connect = "series"

[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
