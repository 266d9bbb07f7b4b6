# Replica well diode and a false operating point

## Symptom

With the replica's p-well to deep n-well junction modelled by sky130_fd_pr__diode_pw2nd_05v5 (area 400 um2, anode on the replica source, cathode on vdda), the operating point at typical showed the replica follower carrying 3.0 uA while its sink carried 0.5 uA, the output 97 mV higher than expected, and 2.5 uA more supply current. ngspice warned that the diode's IKR was too small and disabled that model effect. The same diode alone, biased the same way, drew only a few picoamperes.

## Cause

Not found. With a zero-volt source in series with the diode the operating point came out right (0.5 uA in the follower) and the warning did not appear, which points at the solver rather than at the device.

## Fix

The well diode was left out of the replica. Its only effect would be a little capacitance on the replica source, which sets preset speed and never accuracy.

## Runs

Plain ngspice operating points under build/work/amp (the typical corner, `.lib ... tt`), with and without the diode and with the series source. No corner run was made with the diode in place.
