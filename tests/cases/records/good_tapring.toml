name = "good_tapring"
kind = "tapring"

[ring]
kind = "ptap"
net = "VSS"
width = 10.0
height = 6.5
