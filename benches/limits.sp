enkstage stage from reset, full scale, over range and trip points, 20 MS/s
.param fclk4 = 80e6

* trip points of this corner, in mV, as the threshold bench measured them
.param trip_high_mv = {trip_hi_mv}
.param trip_low_mv = {trip_lo_mv}

* Every conversion from reset counts: two ordinary levels, full scale and 1.0 V over
* range each followed by a level near zero, one level on each trip point, and the rest
.param l0 = 0.4
.param l1 = -0.3
.param l2 = 0.8
.param l3 = 0.01
.param l4 = -0.8
.param l5 = -0.01
.param l6 = 1.0
.param l7 = 0.02
.param l8 = -1.0
.param l9 = -0.02
.param l10 = {trip_high_mv / 1000}
.param l11 = 0.3
.param l12 = {trip_low_mv / 1000}
.param l13 = -0.3
.param l14 = 0.6
.param l15 = -0.6
.param l16 = 0.15
.param l17 = -0.15
.param l18 = -0.15
.param l19 = -0.15
.param conversions = 18
.include "$ROOT/benches/stage_common.sp"
.end
