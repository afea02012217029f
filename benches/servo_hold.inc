* The servo holds nb on a sampled node, which a static clock leaves open. A transient with the
* clock running settles it, and a bench source then holds that level through a huge inductor,
* so the small-signal analysis sees the chopped operating point and no added AC path. With the
* node held, the static chopper phase would drive the integrator to a rail, so a huge inductor
* across its capacitor, switched in with the hold, keeps it linear at DC only.
Vhold hold_src 0 dc 0
Lhold hold_src hold_l 1e6
Rhold hold_l xdut.xbody.xbias.vh 1e12
Lint xdut.xbody.xbias.o1 int_l 1e6
Rint int_l xdut.xbody.xbias.o2 1e12
