enkstage stage bench, 30 MS/s
.param fclk4 = 120e6
* 16 levels over +-0.8 V, none on a threshold, after two warm-up levels
.param l0 = 0.03
.param l1 = -0.45
.param l2 = 0.78
.param l3 = -0.78
.param l4 = 0.052
.param l5 = -0.052
.param l6 = 0.468
.param l7 = -0.468
.param l8 = 0.26
.param l9 = -0.26
.param l10 = 0.676
.param l11 = -0.676
.param l12 = 0.156
.param l13 = -0.156
.param l14 = 0.572
.param l15 = -0.572
.param l16 = 0.364
.param l17 = -0.364
.param l18 = -0.364
.param l19 = -0.364
.param conversions = 18
.include "$ROOT/benches/stage_common.sp"
.end
