Stress reader case
X1 vdda 0 ctl1 in1 out1 pair
.end
