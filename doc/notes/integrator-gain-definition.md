# Buffer gain and loop gain differ

When the follower inputs connect at h21, their parked gates and the write transient share charge with fp and fn, which move by a millivolt or two. The written state is therefore a smaller fraction of the stacked sum seen just before h21 than of the voltage the followers see during the write.

The buffer bench prints both. gain uses the follower inputs during the write (the buffer itself) and loop_gain_* uses the stacked sum just before the followers connect (what the loop model needs). Each is taken from two frames of the same phase, so the chopped offset cancels. The bench also prints the four buffer gains (gain_bf1_odd and so on) and judges, as gain, the one farthest from 0.96.

With the follower at W/L = 90/0.5 um on five source units and an 8 um far write switch, the tt buffer run on the schematic (nominal devices, the mismatch run's nominal point) gave these figures:

| figure | BF1 odd | BF1 even | BF2 odd | BF2 even |
|---|---|---|---|---|
| buffer gain | 0.9628 | 0.9691 | 0.9606 | 0.9667 |
| loop gain | 0.9532 | 0.9677 | 0.9465 | 0.9657 |

The odd and even values still differ. Part of the difference comes from the far write switch, which adds a little gain on one side only while each frame's input splits differently between the top plates and the stacked nodes (see the note on the far switch charge).

The drawn integrator is judged alone, without volcas_bias, by the buffer core deck. It drives the same frames and shares the measurement with the buffer bench, but takes vbp from a diode-connected copy of the source unit at 5 uA and vtcm from an lvt diode at 2 uA, each with the MIM that volcas_bias puts on that node. On the schematic it gave a judged gain of 0.9693, 0.9766 and 0.9519 at tt, ss_cold and ff_hot, against 0.9691, 0.9750 and 0.9533 from the buffer bench. The larger differences at the extremes come from the diode's vtcm, which moves further over corners (0.48 V at ss_cold and 0.34 V at ff_hot, against 0.43 V and 0.37 V) and shifts the follower output level with it.
