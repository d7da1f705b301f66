* run at ss, 1.7 V, -20 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.option seed=1
.temp -20
.param vdd=1.7
.param vddd=1.7
