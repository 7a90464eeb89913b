[[spec]]
name = "pfd_charge_gain"
figure = "pfd.charge_gain_ua"
min = 50
max = 100
unit = "uA"

[[spec]]
name = "divider_ratios"
figure = "divider.ratio_errors"
max = 0
unit = "ratios"

[[spec]]
name = "outbuf_duty"
figure = "outbuf.duty_error_pct"
max = 5
unit = "%"
