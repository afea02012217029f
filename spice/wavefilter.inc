* Levels above the leaf cells, in dependency order
.include $ROOT/spice/wave_lis.spice
.include $ROOT/spice/wave_sub.spice
.include $ROOT/spice/wave_sum.spice
.include $ROOT/spice/wave_l1.spice
.include $ROOT/spice/wave_c1.spice
.include $ROOT/spice/wave_l2.spice
.include $ROOT/spice/wave_c2.spice
.include $ROOT/spice/cgm_bias.spice
.include $ROOT/spice/wavefilter.spice
