* Off-core coils
* Lumped coil with the series loss of a Q of 10 at 2.45 GHz.
* The loss is taken as frequency independent, which is pessimistic
* below 2.45 GHz and optimistic above it.
.subckt coil a b l=1n q=10 f0=2.45g
L1 a mid {l}
R1 mid b {2*3.14159265*f0*l/q}
.ends coil

* coil values of the application
.param lg=4.8n ls=0.55n
