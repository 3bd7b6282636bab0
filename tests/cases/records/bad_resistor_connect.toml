kind = "resistors"
placement = "DABBAD"

[unit]
device = "res_high_po_0p69"
l = 2.0

[device.A]
p = "PA"
n = "NA"
connect = "ladder"

[device.B]
p = "PB"
n = "NB"
connect = "ladder"

[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
