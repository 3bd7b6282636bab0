name = "bad_tapring_negative_height"
kind = "tapring"

[ring]
kind = "ptap"
net = "VSS"
width = 10.0
height = -2.0
