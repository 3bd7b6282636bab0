name = "bad_off_grid_ring"
kind = "tapring"

[ring]
kind = "ptap"
net = "VSS"
width = 10.001
height = 6.5
