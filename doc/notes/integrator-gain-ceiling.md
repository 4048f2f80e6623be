# Buffer gain near its ceiling at ss_cold

With nominal devices the buffer gain is 0.978 at tt, 0.984 at ss_cold and 0.948 at ff_hot (buffer bench, schematic). The 20-sample mismatch run at ss_cold spreads it by about 0.005 either way, so it can touch the 0.99 ceiling. One sign-off run met the row with 0.9866 at worst. After four power-down clamps were added to the integrator, the cell's devices were numbered afresh, the mismatch draws moved with them, and the next run gave 0.9918 for one ss_cold sample.

The design itself has too little room at the top. The follower gain must come down by about 0.005 at ss_cold, for example with a shorter follower channel, while ff_hot keeps its 0.946 worst case above 0.93. A first try with the follower channel at 0.40 um instead of 0.45 um gave 0.981 at ss_cold but 0.936 at ff_hot (buffer bench, nominal devices, schematic), so the shorter channel takes three times more gain at ff_hot than at ss_cold and leaves too little room there. It was not kept. The row stays on the pending list until a change has been run at all three corners with mismatch.
