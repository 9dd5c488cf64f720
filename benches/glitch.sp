* glitch: whole DAC, 0 to 1023, then 511 to 512 and back, each held five periods
.param tper=2n
.include benches/dac_env.inc
.include cells/dac_core.sp
.include cells/dac_top.sp
.include benches/glitch_run.inc
.end
