* Constant-gm bias with the replica servo on nb

.subckt cgm_bias vdd vss vmid pd ck nb bias_ok vgn
xcore vdd vss vmid pd pdb vpb vgn bias_core
* The servo's sinks sit on a gate line of their own, so the chopper's steps stay off vgn
xsink vdd vss vpb pd vgs servo_sink
xreplica vdd vss vmid pdb vpb vgs nb s sb rzs vref servo_replica
xclock vdd vss pd pdb vpb ck s sb wa wab wb wbb smp smpb servo_clock
xint vdd vss vgs pd pdb rzs vref wa wab wb wbb smp smpb ens nb servo_integrator
xlock vdd vss pd pdb vpb vgn bias_ok ens servo_lock
.ends cgm_bias
