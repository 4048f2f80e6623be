# Follower gates pulled vtcm up at h19

Once the benches used the real volcas_bias, the follower gates parked on vtcm took their gate charge from it when the bias came on at h19. The vtcm follower in volcas_bias can only source current, so vtcm rose by about 0.19 V with a 320/0.7 follower and sank back only through the resistor string. The parked follower outputs were still moving by 8 mV in the last 5 ns before h21 (buffer bench, tt, schematic).

Most of that charge is the depletion capacitance between gate and bulk, which moves with the output because the bulk is on the source. We cut it in two ways: the follower gate area went down (90/0.45 instead of 160/0.5), and the cell now carries its own 44 um x 44 um MIM (about 4 pF) from vtcm to vss. The parked outputs now move by 0.86 mV in the last 5 ns before h21 at tt (0.68 mV at ss_cold, 0.80 mV at ff_hot, schematic).

A vtcm source in volcas_bias that can also sink current would allow a smaller reservoir here.
