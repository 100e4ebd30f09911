* run at tt, 1.8 V, 27 C
.param vdd=1.8
.param lg=4.8n ls=0.55n
