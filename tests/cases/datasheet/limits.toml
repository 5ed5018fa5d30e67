kind = "models"

[[spec]]
name = "temp_error"
figure = "temperature.error_c"
max = 2.5

[[spec]]
name = "opamp_gain"
figure = "opamp_loop.gain_db"
min = 55
