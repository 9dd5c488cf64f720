* glitch_eqf: the glitch run on the array with both switch fingers at L + dL/2
.param tper=2n
.include benches/dac_env.inc
.include $ROOT/build/eqf/dac_core_eqf.sp
.include cells/dac_top.sp
.include benches/glitch_run.inc
.end
