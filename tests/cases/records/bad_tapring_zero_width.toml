name = "bad_tapring_zero_width"
kind = "tapring"

[ring]
kind = "ptap"
net = "VSS"
width = 0
height = 6.5
