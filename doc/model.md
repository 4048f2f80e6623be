# Real-number model of the loop

The model (model/volcas_model.sv) is the whole converter with the macro's pins, for the chip's simulations and for records too long for a transistor run. The controller inside it is rtl/volcas_ctrl.sv itself, unchanged. Around it the analog part is a set of real-valued states that move on the controller's own control edges, so the frame, the wake-up sequence, the element rotation and the chop phase are those of the silicon. Every quantity is a differential voltage at the top plates (tp - tn) unless it says otherwise.

## Loop equations

The frame starts at the rising clock edge of half cycle 0. The model takes each step on the edge of the control that starts it.

| Edge | Step |
|---|---|
| smp_top falling (half 3) | Sample: `s = -k_in * (vinp - vinn) + n_ktc`, with n_ktc drawn from N(0, sigma_ktc) |
| each change of up_p, dn_p, up_n, dn_n | DAC: `r = s + sum_i (up_p[i] * S_p[i] - dn_p[i] * R_p[i]) - sum_i (up_n[i] * S_n[i] - dn_n[i] * R_n[i])` |
| clkc falling (halves 5 to 19) | Decide: `cmp = (r + v1 + v2 + v_os + n_cmp > 0)`, n_cmp from N(0, sigma_cmp) |
| int_en rising (half 21) | Read the stacked sums: `x1 = r + v1`, `x2 = r + v1 + v2` |
| int_en falling (half 0 of the next frame) | Write the idle capacitors: `w1 = g1[ph] * x1 + n_bf1`, `w2 = g2[ph] * x2 + n_bf2` |
| int_ph toggle (half 2) | Swap the pairs and mirror: `v1 = t1 * w1 + q1[ph']`, `v2 = t2 * w2 + q2[ph']`, where ph' is the new phase |
| int_rst high | `v1 = v2 = 0` and both idle capacitors 0 (all four plates at vtcm) |
| pd_a high | every state 0; code and valid come from the controller |

Here S_p[i] and R_p[i] are the top-plate steps of capacitor i on the p side when its vss half is raised (up) and when its vref half is lowered (dn), and S_n, R_n the same on the n side, all positive. The controller raises tp with up_p when cmp is low and lowers it with dn_p when cmp is high, and it moves the n side the other way (up_n = dn_p, dn_n = up_p except the dummy, which is on the p side only), so the four halves of a capacitor are the "as raised" weight S_p + R_n and the "as lowered" weight R_p + S_n. The seven 16-unit elements are addressed through the controller's rotated up and dn bits, so element mismatch is shaped by the rotation exactly as in the circuit.

The sampled term uses k_in, the top-plate gain from the differential input, which is the sum of every half's step divided by the reference (the bottom plates all move with the input during tracking and all return to their reset levels at half 4). The reset levels average vref / 2, so a common-mode input at vref / 2 gives no term.

With ideal parameters (g = 1, t = 1, q = 0, exact weights) the states give the architecture's noise transfer `(1 - z^-1)^2` and the code is the SAR's code. The per-phase gains g[ph] and transfers t are the buffer bench's quantities, so a gain that differs between the two chop phases and the fixed charge q that the swap leaves on a stacked plate (which changes sign with the phase and shows in the codes as the fs/2 alternation) are both carried.

## Parameters and where they come from

Every parameter comes from a short block run at the corner (and mismatch sample) that the model bench is given. None is cached between benches.

| Parameter | Block run | Method |
|---|---|---|
| S_p[i], R_p[i], S_n[i], R_n[i] (i = 11 to 0), k_in | both CDAC sides, the dac_weights deck | top-plate step of each half, 20 ns apart |
| g1[ph], g2[ph] (ph = 0, 1) | integrator, the buffer deck | loop gain of each buffer in each phase, from frames of the same phase, which includes the charge shared with fp and fn |
| t1, t2 | the same run | stacking transfer, state written to state seen in the next frame |
| q1[ph], q2[ph] | the same run | state seen minus t times the state written, per phase |
| v_os | comparator, a slow differential ramp with the comparator clocked | input where the decision changes |
| sigma_cmp | comparator, .noise | estimate: input-referred noise of the input pair in its evaluation operating point over the regeneration bandwidth |
| sigma_bf1, sigma_bf2 | integrator, .noise with the write path closed | estimate: output noise on the written capacitor integrated to 10 GHz |
| sigma_ktc | from k_in and the array capacitance | estimate: kT/C of both sides' arrays, at the top plates |

Noise is drawn from seeded generators (one seed a source, from the bench's seed) and every source can be turned off, which the agreement bench does.

## What is left out

The model takes its parameters at one input level, so nothing that depends on the input level (switch and follower nonlinearity, the signal-dependent part of the swap charge) is in it. Timing is ideal, so a DAC step that has not settled at a decision is not modelled. The block runs show settled steps at 20 ns (settle_uv in the dac_weights deck).
