enkstage stage bench, 30 MS/s
.param fclk4 = 120e6
.include "$ROOT/benches/stage_common.sp"
.end
