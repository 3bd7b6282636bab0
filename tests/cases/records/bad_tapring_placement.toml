name = "bad_tapring_placement"
kind = "tapring"
placement = "DAD"

[ring]
kind = "ptap"
net = "VSS"
width = 10.0
height = 6.5
