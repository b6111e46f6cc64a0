# rh_buf_x4 with its input inverter moved to the right end, so that lclayout routes it differently
[lclayout.placement]
N1 = { location = [0, 0], nets = ["VSS", "AN", "Y"] }
N2 = { location = [1, 0], nets = ["Y", "AN", "VSS"] }
N3 = { location = [2, 0], nets = ["VSS", "AN", "Y"] }
N4 = { location = [3, 0], nets = ["Y", "AN", "VSS"] }
N0 = { location = [4, 0], nets = ["VSS", "A", "AN"] }
P1 = { location = [0, 1], nets = ["VDD", "AN", "Y"] }
P2 = { location = [1, 1], nets = ["Y", "AN", "VDD"] }
P3 = { location = [2, 1], nets = ["VDD", "AN", "Y"] }
P4 = { location = [3, 1], nets = ["Y", "AN", "VDD"] }
P0 = { location = [4, 1], nets = ["VDD", "A", "AN"] }
