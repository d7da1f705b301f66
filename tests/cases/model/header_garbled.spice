* run at ss, 1.7 V, -20 C
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.temp -20
.param vdd=1.7
.param vdd=1.7
