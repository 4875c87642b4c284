* scgain core loop stability bench, ideal bias references

.include spice/core.spice
.include benches/network.sp
.include benches/ideal_bias.sp
.include benches/loop_control.sp
.end
