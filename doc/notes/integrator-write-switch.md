# Write switches at the follower output level

The followers put their outputs near 1.0 V at tt (0.83 V at ff_hot, 1.2 V at ss_cold). We first wrote the idle capacitors through transmission gates of 1 um nfet_01v8 and pfet_01v8 with the usual bulks. At 1.0 V neither half conducts well: the NMOS has about 0.1 V of overdrive and the pfet_01v8, whose threshold is near 1 V with 0.8 V of back bias, is barely on. The capacitor voltage still lagged the follower outputs by more than 1 mV at the end of the write in the tt schematic run.

The write switches are now pfet_01v8_lvt devices placed in the follower well, so their bulk is the follower output and they have no body effect. The near-plate switch is 32 um and the far-plate switch 16 um (both L = 0.35 um, nf = 2). The far switch is kept smaller because its junction and overlap capacitance add to the far-plate parasitic, which sets the swap error.

Note that this well floats near 0.5 to 1.0 V while the bias is off, so the write switch drains (the capacitor plates, near vtcm when stacked) stay reverse biased against it.

With the follower of that time (90/0.45) the outputs sat at 0.78 V at tt, 1.03 V at ss_cold and 0.55 V at ff_hot (buffer bench, schematic), which is where the write switches have the least drive.

The sizes above are those of the first working circuit. The near switch is now 48 um and the far switch 8 um (see the notes on write injection and on the buffer gain ceiling), and the follower is 90/0.5 at 30 uA.
