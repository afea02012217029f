* The servo holds nb on a sampled node. A transient with the clock running settles it, and a
* bench source then holds that level through a huge inductor, so the small-signal analysis
* sees the settled operating point and no added AC path. The clock rests high in the analyses,
* which shuts both integration windows and opens the sampler. The integrator input then
* floats on its capacitor, so a huge inductor across that capacitor, switched in with the
* hold, gives it a DC level.
Vhold hold_src 0 dc 0
Lhold hold_src hold_l 1e6
Rhold hold_l xdut.xbody.xbias.xint.vh 1e12
Lint xdut.xbody.xbias.xint.o1 int_l 1e6
Rint int_l xdut.xbody.xbias.xint.o2 1e12
