# Write switch charge pulled the buffer gain down

The buffer gain is read after the write switches open, so their channel charge is part of it. The part that matters is the part that moves with the signal, which is the gate area of each switch times the change of its source voltage. Two attempts to speed up the write made this visible (buffer bench, tt, schematic):

| change | smallest gain |
|---|---|
| NMOS halves (4 um and 2 um) beside the lvt PMOS write switches | 0.78 |
| lvt PMOS write switches widened from 32/16 um to 48/24 um | 0.82 |

The NMOS halves cancel the fixed charge of the PMOS but add to the signal-dependent part, because for both devices the channel charge grows with the source voltage.

The write switches now open in order, far plate first. Once the far plate floats, the near switch charge lands on the near-plate parasitic (about 100 fF) and changes the written difference only through the 5 fF far-plate parasitic, about 20 times less. The near switch can then be wide (48 um), and the measured gain is close to the follower's own gain (0.960 to 0.978 at tt).

These runs predate the gain-ceiling change, which cut the far switch to 8 um because its signal-dependent charge still added about 0.015 to the gain (see the notes on the buffer gain ceiling and on the far switch charge).
