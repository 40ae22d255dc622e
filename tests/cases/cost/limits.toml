[[spec]]
name = "main_corners"
figure = "whole.offset_mv"

[[spec]]
name = "offset_cal"
figure = "whole.offset_mv"

[[spec]]
name = "cal_time"
figure = "whole.cal_time_us"

[[spec]]
name = "gain_dc"
figure = "loop.gain_db"
