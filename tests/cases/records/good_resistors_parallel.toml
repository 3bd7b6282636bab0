kind = "resistors"
placement = "DABBAD/DBAABD"

[unit]
device = "res_high_po_0p35"
l = 1.0

[device.A]
p = "PA"
n = "NA"
connect = "parallel"

[device.B]
p = "PB"
n = "NB"
connect = "parallel"

[dummy]
net = "VSS"

[ring]
kind = "ptap"
net = "VSS"
