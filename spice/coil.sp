.subckt coil P N CT
* halves of the 1.2 nH differential coil
lhalfp P p_mid 0.6n
rhalfp p_mid CT 1.5456
lhalfn N n_mid 0.6n
rhalfn n_mid CT 1.5456
* 1.5456 ohm is 2*pi*4.1 GHz*0.6 nH/10, so q is 10 at 4.1 GHz

* substrate capacitance of each end, to global ground
csubp P 0 40f
csubn N 0 40f
.ends coil
