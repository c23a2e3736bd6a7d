Design failures
===============

Each failure met on the way, with its cause and its fix.

DAC with a driver in every unit
   The first DAC gave each 3 fF unit its own inverter between the references. The array alone then
   took 65 CPU seconds for one 16 ns window in ngspice, above the whole circuit's budget. The cause is
   512 PSP transistors that every time step evaluates. Each bit now has one driver sized to its units,
   and every unit capacitor stays its own instance, so the units still draw their own mismatch.

Follower collector pulled into saturation
   With a 10 um sg13_hv_nmos cascode at 0.6 mA the follower collector sat at 0.94 V, below the 1.6 V
   base, and the npn13G2 saturated. The hv device's body effect and low transconductance need about
   1.3 V of gate-source voltage at that width. The cascode is now 100 um wide and the collector sits
   near 1.27 V.

Multiplexer drop at the low end of the swing
   A 4 um hv PMOS pass switch dropped 60 mV of base current at 1.1 V. Its body on VDDA lifts the
   threshold near 0.9 V there, so the switch was barely on. The switches are now 20 um wide and drop
   about 13 mV, common to both sides.

Operating point with floating top plates
   The DAC top plates have no DC path while smp is low, so ngspice's operating point failed and fell
   back to a transient one, which left the follower levels wrong by 0.1 V. A 1 Tohm shunt on every node
   (ngspice option rshunt) gives the operating point a path and changes nothing at 16 ns.

First code taken from the reset state
   The output register loaded a code on the first clock edge after rst_n, because the reset state
   sits in phase 7. That code counted as one of the two unflagged codes, so window 0 was flagged valid.
   A running flag now stops the load on that first edge, and the logic bench checks the valid window.
