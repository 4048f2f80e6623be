# valid could pulse after a pd pulse that spans one clock edge

The first controller masked valid with `~pd & ~|pd_sync`, so that a pd pulse shorter than a frame would give one clean drop. When a pulse spans exactly one rising edge, the synchroniser reads 01 on that edge and 10 on the next, and on the edge after that valid_q is cleared while pd_sync returns to 00. Two inputs of the valid gate then move on one edge, which Icarus showed as a zero-width high pulse on valid and which in silicon is a race between two flip-flops that can leave a runt. The controller bench around the model found it with an 8 ns pd pulse across a rising edge and with a one-cycle pulse in half 9 (`make test-rtl`).

The mask is now one register, pd_seen, set by pd at any edge and held until valid_q has been cleared (`pd_seen <= pd | (pd_seen & valid_q)`). valid_q is cleared on the edge after pd_seen is set, while pd_seen stays high, and pd_seen falls only on an edge where valid_q is already low, so the two never move together. pd still drops valid at once through the gate. A pulse that no edge sees leaves valid_q and pd_seen alone, and valid returns when pd falls, as before. The code register is loaded as before while pd_seen is high, so the code keeps following the decisions.

Both controller benches pass on the change (`make test-rtl`: failures = 0, reset_unknown = 0), with pd rising in each of the 24 half cycles, pulses of 8 ns between and across edges, and pulses of 1, 3 and 11.5 cycles.
