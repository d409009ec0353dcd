enkstage stage bench, full scale late in the sequence, 20 MS/s
.param fclk4 = 80e6
.param conversions = 20

* Full scale comes back after sixteen conversions, where its error is largest at ss_cold.
* The first four levels are warm-up.
.param l0 = 0.79
.param l1 = -0.79
.param l2 = 0.03
.param l3 = -0.03
.param l4 = 0.47
.param l5 = -0.47
.param l6 = 0.25
.param l7 = -0.25
.param l8 = 0.69
.param l9 = -0.69
.param l10 = 0.15
.param l11 = -0.15
.param l12 = 0.58
.param l13 = -0.58
.param l14 = 0.36
.param l15 = -0.36
.param l16 = 0.79
.param l17 = -0.79
.param l18 = 0.03
.param l19 = -0.03
.include "$ROOT/benches/stage_common.sp"
.end
