Bench servo too stiff for a tighter run
=======================================

The replica servo that sets the pixel follower's gate was a voltage source of gain 1e5
behind a tanh. At reltol 1e-4 the channel bench stopped at the first clock edge with
"timestep too small" at the servo's output node, so no tighter reference run could be
made for the convergence check. The servo now integrates its error on 1 pF with a 1 ns
loop time constant and a 100 V/us slew limit. The channel bench at tt gives the same
codes with either servo.
