[[spec]]
name = "bandwidth"
figure = "blocks.bandwidth_mhz"
min = 2.8
max = 5.2
unit = "MHz"
