enkstage stage bench, 20 MS/s
.param fclk4 = 80e6
.include "$ROOT/benches/stage_common.sp"
.end
