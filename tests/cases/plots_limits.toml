[[spec]]
name = "zt"
figure = "trimmed.zt_db"
min = 73.3
max = 74.7
unit = "dBOhm"

[[spec]]
name = "zt_mismatch"
figure = "trimmed.zt_db"
min = 73.3
max = 74.7
unit = "dBOhm"
samples = 8
