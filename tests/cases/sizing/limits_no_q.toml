# limits without the q_mid row, for the sizing tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "f0_code0"
figure = "ac.f0_code0_mhz"
max = 1.5

[[spec]]
name = "f0_code7"
figure = "ac.f0_code7_mhz"
min = 3.0

[[spec]]
name = "idd_top"
figure = "supply.idd_code7_ua"
max = 300
