[[corner]]
name = "tt"

[[spec]]
name = "icp_r1"
figure = "pumpdc.icp_r1_v"
min = 2.657
max = 3.057
unit = "V"
