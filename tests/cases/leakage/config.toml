# stand-in configuration: the table reads the off_leakage row's max alone

[[spec]]
name = "power"
figure = "power.core_uw"
max = 40
unit = "uW"

[[spec]]
name = "off_leakage"
figure = "offleak.worst_pct"
max = 0.5
unit = "%"
corners = ["fast", "hot"]
