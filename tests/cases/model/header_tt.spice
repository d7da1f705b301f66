* run at ss, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.option seed=1
.temp 27
.param vdd=1.8
.param vddd=1.8
