[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 30
unit = "ns"
[[spec]]
name = "pd_current"
max = 1
unit = "uA"
[[spec]]
name = "ota1_dm_pm"
min = 60
unit = "deg"
[[spec]]
name = "function"
max = 1
unit = "%FS"
[[spec]]
name = "comparator_offset"
max = 15
unit = "mV"
samples = 10
statistic = "sigma"
