# Buffer gain and loop gain differ

When the follower inputs connect at h21, their parked gates and the write transient share charge with fp and fn, which move by a millivolt or two. The written state is therefore a smaller fraction of the stacked sum seen just before h21 than of the voltage the followers see during the write.

The buffer bench prints both. gain uses the follower inputs during the write (the buffer itself) and loop_gain_* uses the stacked sum just before the followers connect (what the loop model needs). In the tt schematic run gain lay between 0.943 and 0.960 and the loop gains between 0.927 and 0.972. Each is taken from two frames of the same phase, so the chopped offset cancels, but incomplete settling from the previous state of the written capacitor still spreads the odd and even values.
