* scgain loop stability bench

.include spice/core.spice
.include benches/network.sp
.include benches/stage_bias.sp
.include benches/loop_control.sp
.end
