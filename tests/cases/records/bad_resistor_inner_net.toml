kind = "resistors"
placement = "DABBAD"

[unit]
device = "res_high_po_0p69"
l = 2.0

[device.A]
p = "PA"
n = "A_mid1"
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
