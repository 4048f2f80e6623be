// Self-checking testbench of the controller inside the real-number model, with ideal parameters and noise off
`timescale 1ns/1ps

module volcas_loop_tb;

    localparam real HALF = 1000.0 / 48.0;
    localparam real CYCLE = 2.0 * HALF;
    localparam real FRAME = 24.0 * HALF;
    localparam real VCM = 0.75;
    localparam real PI = 3.14159265358979;

    real vinp = VCM, vinn = VCM;
    real vref = 1.5, ibias = 10.0e-6, vdda = 1.8, vddd = 1.8, vss = 0.0;
    logic clk = 1'b0, pd = 1'b1, rst_n = 1'b1;
    logic [7:0] code;
    logic valid;

    volcas_model dut (.*);

    // failures

    int failures = 0;
    int unknown = 0;
    string step = "reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f ns (%s): %s", $realtime, step, what);
    endtask

    // clock

    initial begin
        #0.6;
        forever begin
            clk = ~clk;
            #(HALF);
        end
    end

    // input in LSB of 3 V / 256, a DC part and a sine

    real lsb_v = 3.0 / 256.0;
    real dc_lsb = 0.0, amp_lsb = 0.0, period_ns = 1.0, phase_t0 = 0.0;

    function automatic void drive(input real at);
        real vdiff;
        vdiff = (dc_lsb + amp_lsb * $sin(2.0 * PI * (at - phase_t0) / period_ns)) * lsb_v;
        vinp = VCM + vdiff / 2.0;
        vinn = VCM - vdiff / 2.0;
    endfunction

    // pd and rst_n against the clock edges

    int edge_n = 0;
    int last_block_edge = -100;
    int first_pd_edge = -100;
    int downs = 0;
    realtime pd_rose_at = -1.0e9, pd_fell_at = -1.0e9, rst_fell_at = -1.0e9;
    realtime wake_request = 0.0;
    bit started = 1'b0;

    logic [3:0] pd_seen = '0;

    always @(posedge clk) begin
        edge_n++;
        pd_seen = {pd_seen[2:0], pd === 1'b1};
        if (pd === 1'b1 || rst_n === 1'b0) last_block_edge = edge_n;
        if (pd !== 1'b1 || rst_n !== 1'b1) first_pd_edge = -100;
        else if (first_pd_edge < 0) first_pd_edge = edge_n;
    end

    always @(pd) begin
        if (pd === 1'b1) pd_rose_at = $realtime;
        else begin
            pd_fell_at = $realtime;
            if (rst_n === 1'b1) wake_request = $realtime;
        end
    end

    // An rst_n pulse between two edges still sets the synchroniser, so its release counts as an edge.
    always @(posedge rst_n) begin
        last_block_edge = edge_n;
        if (pd === 1'b0) wake_request = $realtime;
    end

    always @(posedge pd) begin
        #0.001;
        if (started && valid !== 1'b0) fail("valid did not drop at once when pd rose");
    end

    always @(negedge rst_n) begin
        rst_fell_at = $realtime;
        #0.001;
        if (started) begin
            if (valid !== 1'b0) fail("valid did not drop at once when rst_n fell");
            if (dut.pd_a !== 1'b1) fail("rst_n low did not force power-down at once");
            if (dut.clkc !== 1'b1 || dut.smp_in !== 1'b0 || dut.smp_top !== 1'b0 || dut.int_en !== 1'b0
                || dut.bias_en !== 1'b0 || dut.int_rst !== 1'b0 || (dut.up_p | dut.dn_p) !== 12'd0)
                fail("rst_n low did not idle every control at once");
        end
    end

    // pd high at edge n reaches pd_a at edge n + 2, through the two synchroniser stages
    always @(posedge dut.pd_a) begin
        #0.001;
        downs++;
        if (started && rst_n === 1'b1 && pd_seen[3:2] !== 2'b01)
            fail($sformatf("pd_a rose with pd %b at the last four rising edges, oldest first", pd_seen));
    end

    always @(posedge clk) begin
        #0.001;
        if (started && first_pd_edge > 0 && edge_n >= first_pd_edge + 2 && dut.pd_a !== 1'b1)
            fail($sformatf("pd high at a clock edge %0d edges ago and no power-down", edge_n - first_pd_edge));
    end

    // the synchroniser takes two edges, and the reset state starts on the next
    always @(negedge dut.pd_a) begin
        #0.001;
        if (started && edge_n - last_block_edge != 3)
            fail($sformatf("pd_a fell %0d rising edges after the last with pd high or rst_n low", edge_n - last_block_edge));
    end

    // frame tracker

    typedef enum int {DOWN, RESETTING, RUN} mode_t;
    mode_t mode = DOWN;
    int h = 0, frame = 0, reset_halves = 0;
    int frames_checked = 0, wakeups = 0;
    realtime wake_max = 0.0;

    logic [8:1] bits = '0;
    int decided = 0;
    int pointer = 0;
    bit have_bits = 1'b0;
    bit held = 1'b0;
    logic [7:0] last_code = 8'd128;
    real x_frame = 0.0;

    logic [7:0] code_before;
    logic valid_before;
    logic ph_before = 1'b0;

    // edges of each control between two mid-half samples
    localparam int NSIG = 8;
    int edges [NSIG];
    int valid_edges = 0;
    logic [NSIG-1:0] level_before;
    string names [NSIG] = '{"smp_top", "smp_in", "clkc", "bias_en", "int_en", "int_ph", "int_rst", "pd_a"};

    // Icarus reads $isunknown of a concatenation or of a function's result as 1, so these are wires.
    wire [NSIG-1:0] control = {dut.pd_a, dut.int_rst, dut.int_ph, dut.int_en, dut.bias_en, dut.clkc, dut.smp_in, dut.smp_top};
    wire [47:0] switches = {dut.up_p, dut.up_n, dut.dn_p, dut.dn_n};

    always @(dut.smp_top) edges[0]++;
    always @(dut.smp_in)  edges[1]++;
    always @(dut.clkc)    edges[2]++;
    always @(dut.bias_en) edges[3]++;
    always @(dut.int_en)  edges[4]++;
    always @(dut.int_ph)  edges[5]++;
    always @(dut.int_rst) edges[6]++;
    always @(dut.pd_a)    edges[7]++;
    always @(valid)       valid_edges++;

    // element rotation
    function automatic logic [6:0] rotate(input logic [6:0] offsets, input int start);
        logic [6:0] elements = '0;
        for (int o = 0; o < 7; o++) if (offsets[o]) elements[(o + start) % 7] = 1'b1;
        return elements;
    endfunction

    // up_p and dn_p after n decisions. Decision 1 raises the element offsets 0 to 3 or
    // lowers 3 to 6, decision 2 raises the first two offsets left or lowers the last two,
    // decision 3 moves the one left. Decisions 4 to 8 raise capacitors 4 to 0 for a 1.
    function automatic logic [23:0] intended(input logic [8:1] b, input int n, input int start);
        logic [6:0] up_o = '0, dn_o = '0, free;
        logic [11:0] up = '0, dn = '0;
        int left [$];
        if (n >= 1) begin
            if (b[1]) up_o = 7'b0001111;
            else      dn_o = 7'b1111000;
        end
        if (n >= 2) begin
            free = ~(up_o | dn_o);
            for (int o = 0; o < 7; o++) if (free[o]) left.push_back(o);
            if (b[2]) begin
                up_o[left[0]] = 1'b1;
                up_o[left[1]] = 1'b1;
            end else begin
                dn_o[left[1]] = 1'b1;
                dn_o[left[2]] = 1'b1;
            end
        end
        if (n >= 3) begin
            free = ~(up_o | dn_o);
            for (int o = 0; o < 7; o++) if (free[o]) begin
                if (b[3]) up_o[o] = 1'b1;
                else      dn_o[o] = 1'b1;
            end
        end
        up[11:5] = rotate(up_o, start);
        dn[11:5] = rotate(dn_o, start);
        for (int j = 4; j <= 8 && j <= n; j++) begin
            up[8 - j] = b[j];
            dn[8 - j] = ~b[j];
        end
        return {up, dn};
    endfunction

    function automatic logic [7:0] code_of(input logic [8:1] b);
        return {b[1], b[2], b[3], b[4], b[5], b[6], b[7], b[8]};
    endfunction

    function automatic bit hold(input logic [7:0] c, input logic [7:0] last);
        return (c == 8'd0 || c == 8'd255) && c == last;
    endfunction

    function automatic int top_bits(input logic [8:1] b);
        return 4 * b[1] + 2 * b[2] + b[3];
    endfunction

    // codes

    typedef enum int {NONE, TRACK, PIN} code_check_t;
    code_check_t code_check = NONE;
    int n_codes = 0, codes_tracked = 0, codes_pinned = 0;
    real worst_code_error = 0.0;
    localparam int KEEP = 512;
    int kept = 0;
    bit keep_on = 1'b0;
    int kept_code [KEEP];
    real kept_x [KEEP];

    event mid;

    always @(clk) begin
        #(HALF / 2.0);
        mid_half();
        drive($realtime + HALF / 2.0);
        -> mid;
    end

    task automatic glitches();
        for (int i = 0; i < NSIG; i++) begin
            if ((edges[i] > 1 || (edges[i] == 1 && control[i] === level_before[i])) && $realtime - rst_fell_at > HALF)
                fail($sformatf("%s moved %0d times within one half cycle", names[i], edges[i]));
            edges[i] = 0;
        end
        level_before = control;
        // a rise and fall of valid is caught where it rises
        if (valid_edges > 1 && valid_before === 1'b1 && valid === 1'b1
            && $realtime - pd_rose_at > HALF && $realtime - rst_fell_at > HALF)
            fail($sformatf("valid dropped within one half cycle and came back"));
        valid_edges = 0;
    endtask

    task automatic mid_half();
        logic [23:0] want;
        bit past_first;
        if (!started) return;

        if ($isunknown(control) || $isunknown(valid) || $isunknown(code) || $isunknown(switches)) unknown++;
        glitches();

        // power-down
        if (rst_n !== 1'b1 || dut.pd_a === 1'b1) begin
            mode = DOWN;
            if (dut.pd_a !== 1'b1) fail("pd_a low with rst_n low");
            if (dut.int_rst !== 1'b0 || dut.smp_top !== 1'b0 || dut.smp_in !== 1'b0 || dut.clkc !== 1'b1
                || dut.bias_en !== 1'b0 || dut.int_en !== 1'b0 || switches !== 48'd0)
                fail($sformatf("controls not idle in power-down: int_rst %b smp_top %b smp_in %b clkc %b bias_en %b int_en %b",
                               dut.int_rst, dut.smp_top, dut.smp_in, dut.clkc, dut.bias_en, dut.int_en));
            if (valid !== 1'b0) fail("valid high in power-down");
            code_before = code;
            valid_before = valid;
            ph_before = dut.int_ph;
            return;
        end

        // integrator reset
        if (dut.int_rst === 1'b1) begin
            if (mode == DOWN) reset_halves = 0;
            else if (mode == RUN) fail($sformatf("integrator reset in frame %0d half %0d", frame, h));
            mode = RESETTING;
            reset_halves++;
            if (dut.smp_top !== 1'b1 || dut.smp_in !== 1'b0 || dut.clkc !== 1'b1 || dut.bias_en !== 1'b0
                || dut.int_en !== 1'b0 || switches !== 48'd0)
                fail($sformatf("controls wrong in the integrator reset: smp_top %b smp_in %b clkc %b bias_en %b int_en %b",
                               dut.smp_top, dut.smp_in, dut.clkc, dut.bias_en, dut.int_en));
            if (valid !== 1'b0) fail("valid high in the integrator reset");
            code_before = code;
            valid_before = valid;
            ph_before = dut.int_ph;
            return;
        end

        // running frames, counted from the end of the reset
        if (mode != RUN) begin
            if (mode == DOWN) fail("the controller left power-down without the integrator reset");
            else if (reset_halves != 12) fail($sformatf("integrator reset held %0d half cycles, not 12", reset_halves));
            mode = RUN;
            h = 0;
            frame = 1;
            pointer = 0;
            have_bits = 1'b0;
            held = 1'b0;
            last_code = 8'd128;
            wakeups++;
        end else begin
            h = (h == 23) ? 0 : h + 1;
            if (h == 0) frame++;
        end
        if (clk !== (h % 2 == 0)) fail($sformatf("half %0d of frame %0d has clk %b", h, frame, clk));
        if (h == 0) frames_checked++;

        // the SAR register clears in half 2, and the pointer has moved on by then
        if (h == 2) begin
            if (have_bits) pointer = (pointer + top_bits(bits)) % 7;
            bits = '0;
            decided = 0;
            have_bits = 1'b0;
        end
        if (h == 3) x_frame = (vinp - vinn) / lsb_v;

        // the Frame table
        if (dut.smp_top !== (h == 1 || h == 2)) fail($sformatf("smp_top %b in half %0d", dut.smp_top, h));
        if (dut.smp_in !== (h >= 1 && h <= 3)) fail($sformatf("smp_in %b in half %0d", dut.smp_in, h));
        if (dut.clkc !== !(h % 2 == 1 && h >= 5 && h <= 19)) fail($sformatf("clkc %b in half %0d", dut.clkc, h));
        if (dut.bias_en !== (h >= 19)) fail($sformatf("bias_en %b in half %0d", dut.bias_en, h));
        // a full-scale code at the same rail as the last one skips its frame's write and the next swap
        if (dut.int_en !== (h >= 21 && !hold(code_of(bits), last_code)))
            fail($sformatf("int_en %b in half %0d, code %0d", dut.int_en, h, code_of(bits)));
        if (h == 2 && !held && dut.int_ph === ph_before) fail("int_ph did not toggle in half 2");
        if (h == 2 && held && dut.int_ph !== ph_before) fail("int_ph toggled after a full-scale code");
        if (h != 2 && dut.int_ph !== ph_before) fail($sformatf("int_ph moved in half %0d", h));

        // decisions: cmp = 1 lowers tp, so each code bit is ~cmp of its evaluation half
        if (h % 2 == 1 && h >= 5 && h <= 19) begin
            if ($isunknown(dut.cmp)) fail($sformatf("comparator output unknown in half %0d", h));
            bits[(h - 3) / 2] = ~dut.cmp;
        end
        if (h >= 6 && h <= 20 && h % 2 == 0) decided = (h - 4) / 2;

        // SAR register and elements
        if (h == 0 || h == 1) want = have_bits ? intended(bits, 8, pointer) : '0;
        else want = intended(bits, decided, pointer);
        if ({dut.up_p, dut.dn_p} !== want)
            fail($sformatf("frame %0d half %0d: up_p %b dn_p %b, intended %b %b (pointer %0d, code %b)",
                           frame, h, dut.up_p, dut.dn_p, want[23:12], want[11:0], pointer, code_of(bits)));
        if (dut.up_n !== {dut.dn_p[11:1], 1'b0} || dut.dn_n !== {dut.up_p[11:1], 1'b0})
            fail($sformatf("n side is not the mirror of the p side in half %0d", h));

        // code
        if (h == 22) begin
            if (code !== code_of(bits)) fail($sformatf("code %0d in frame %0d, decisions give %0d", code, frame, code_of(bits)));
        end else if (code !== code_before) fail($sformatf("code moved in half %0d", h));
        if (h == 23) begin
            have_bits = 1'b1;
            held = hold(code_of(bits), last_code);
            last_code = code_of(bits);
        end

        // valid
        past_first = frame > 3 || (frame == 3 && h >= 22);
        if (!past_first && valid !== 1'b0) fail($sformatf("valid in frame %0d half %0d after a wake-up", frame, h));
        if (pd === 1'b1 && valid !== 1'b0) fail("valid high while pd is high");
        if (past_first && pd === 1'b0 && $realtime - pd_fell_at > 3.0 * CYCLE && valid !== 1'b1)
            fail($sformatf("valid low in frame %0d half %0d", frame, h));

        if (h == 23 && valid === 1'b1) take_code();

        code_before = code;
        valid_before = valid;
        ph_before = dut.int_ph;
    endtask

    // Valid rises with the third frame's code after a wake-up, or when a pd pulse ends
    // that no clock edge saw. Anything else, a zero-width pulse too, is a failure.
    always @(posedge valid) begin
        #0.001;
        if (started) begin
            if (valid !== 1'b1) fail("valid glitched high");
            else if (dut.pd_a !== 1'b0 || mode != RUN || pd !== 1'b0) fail("valid rose outside a running frame");
            else if (frame == 3 && h == 21) begin
                if ($realtime - wake_request > wake_max) wake_max = $realtime - wake_request;
                if ($realtime - wake_request > 2000.0) fail($sformatf("wake-up took %0.1f ns", $realtime - wake_request));
            end else if (!(frame > 3 || (frame == 3 && h >= 22)) || $realtime - pd_fell_at > 0.01)
                fail($sformatf("valid rose in frame %0d after half %0d", frame, h));
        end
    end

    // With ideal parameters, code[n] = x[n] + 127.5 + E[n] - 2 E[n-1] + E[n-2], where x is the
    // input in LSB at the sampling instant and E the final comparator input, within half an
    // LSB while the SAR is in range. So each code lies within 2 LSB of x + 127.5, and 16 in a
    // row average within 2/16 LSB of it, because the sum telescopes.
    task automatic take_code();
        real error;
        n_codes++;
        error = real'(code) - (x_frame + 127.5);
        case (code_check)
            TRACK: begin
                codes_tracked++;
                if (error > 2.0 + 1.0e-6 || error < -2.0 - 1.0e-6)
                    fail($sformatf("code %0d for an input of %0.3f LSB, more than 2 LSB from %0.3f", code, x_frame, x_frame + 127.5));
                if (error > worst_code_error) worst_code_error = error;
                if (-error > worst_code_error) worst_code_error = -error;
            end
            PIN: begin
                codes_pinned++;
                if (x_frame > 129.5 && code !== 8'd255) fail($sformatf("code %0d for %0.1f LSB, beyond positive full scale", code, x_frame));
                if (x_frame < -129.5 && code !== 8'd0) fail($sformatf("code %0d for %0.1f LSB, beyond negative full scale", code, x_frame));
            end
            default: ;
        endcase
        if (keep_on && kept < KEEP) begin
            kept_code[kept] = code;
            kept_x[kept] = x_frame;
            kept++;
        end
    endtask

    // steps

    task automatic codes(input int n);
        int target;
        realtime deadline;
        target = n_codes + n;
        deadline = $realtime + (n + 6) * FRAME;
        while (n_codes < target && $realtime < deadline) @(mid);
        if (n_codes < target) fail($sformatf("%0d of %0d valid codes came", n - (target - n_codes), n));
    endtask

    // a quarter into half `half` of a running frame
    task automatic at_half(input int half);
        realtime deadline;
        deadline = $realtime + 4 * FRAME;
        do @(mid); while (!(mode == RUN && h == (half + 23) % 24) && $realtime < deadline);
        if ($realtime >= deadline) fail($sformatf("no running frame reached half %0d", half));
        #(HALF * 0.75);
    endtask

    // a quarter into the next high or low half
    task automatic at_level(input bit high);
        do @(mid); while (clk === high);
        #(HALF * 0.75);
    endtask

    task automatic set_input(input real dc, input real amp, input real period);
        dc_lsb = dc;
        amp_lsb = amp;
        period_ns = period;
        phase_t0 = $realtime;
    endtask

    task automatic power_down();
        pd = 1'b1;
        #(4.0 * CYCLE);
    endtask

    task automatic wake(input bit high_half);
        at_level(high_half);
        pd = 1'b0;
    endtask

    task automatic expect_downs(input int earlier, input int more);
        if (downs - earlier != more) fail($sformatf("%0d power-downs, %0d expected", downs - earlier, more));
    endtask

    task automatic dc_mean(input real x);
        real sum;
        step = $sformatf("DC %0.2f LSB", x);
        power_down();
        set_input(x, 0.0, 1.0);
        code_check = TRACK;
        wake(1'b0);
        kept = 0;
        keep_on = 1'b1;
        codes(16);
        keep_on = 1'b0;
        if (kept < 16) return;
        sum = 0.0;
        for (int i = 0; i < 16; i++) sum += kept_code[i] - (kept_x[i] + 127.5);
        $display("NOTE DC %8.2f LSB: 16-code mean %8.3f, %6.3f LSB off", x, x + 127.5 + sum / 16.0, sum / 16.0);
        if (sum / 16.0 > 0.5 || sum / 16.0 < -0.5) fail($sformatf("16-code mean %0.3f LSB off", sum / 16.0));
    endtask

    task automatic sine(input real amp, input real frames_a_period, input int n);
        real sum, worst;
        step = $sformatf("sine of %0.1f LSB", amp);
        power_down();
        set_input(0.0, amp, frames_a_period * FRAME);
        code_check = TRACK;
        wake(1'b1);
        kept = 0;
        keep_on = 1'b1;
        codes(n);
        keep_on = 1'b0;
        worst = 0.0;
        for (int start = 0; start + 16 <= kept; start++) begin
            sum = 0.0;
            for (int i = start; i < start + 16; i++) sum += kept_code[i] - (kept_x[i] + 127.5);
            if (sum / 16.0 > worst) worst = sum / 16.0;
            if (-sum / 16.0 > worst) worst = -sum / 16.0;
        end
        $display("NOTE sine %0.1f LSB over %0.0f frames: %0d codes, 16-code means at most %0.4f LSB off",
                 amp, frames_a_period, kept, worst);
        if (worst > 0.125 + 1.0e-6) fail($sformatf("a 16-code mean is %0.4f LSB off", worst));
    endtask

    // the run

    real dc_cases [7] = '{0.0, 0.25, 25.6, -59.7, 102.4, -119.5, 124.6};

    initial begin
        real k;
        int earlier;
        #2 rst_n = 1'b0;
        #1 started = 1'b1;
        level_before = control;
        foreach (edges[i]) edges[i] = 0;
        valid_edges = 0;

        // the model's parameters must be the ideal loop's, with noise off
        k = 0.0;
        for (int i = 0; i < 12; i++) k += dut.step_p_s[i] + dut.step_p_r[i];
        k = k / 1.5;
        if (!(k > 0.0)) fail("the model has no CDAC steps");
        else begin
            lsb_v = (dut.step_p_s[1] + dut.step_n_r[1]) / k;
            if (lsb_v < 0.99 * 3.0 / 256.0 || lsb_v > 1.01 * 3.0 / 256.0)
                fail($sformatf("the model's LSB is %0.4f mV, not 3 V / 256", lsb_v * 1.0e3));
        end
        if (dut.noise_on !== 1'b0) fail("the model's noise is on (run with +model_noise=0)");
        if (dut.g1_r != 1.0 || dut.g1_s1 != 1.0 || dut.g2_r != 1.0 || dut.g2_s1 != 1.0 || dut.g2_s2 != 1.0
            || dut.t1 != 1.0 || dut.t2 != 1.0 || dut.beta1 != 0.0 || dut.beta2 != 0.0 || dut.v_os != 0.0
            || dut.c1[0] != 0.0 || dut.c1[1] != 0.0 || dut.c2[0] != 0.0 || dut.c2[1] != 0.0
            || dut.q1[0] != 0.0 || dut.q1[1] != 0.0 || dut.q2[0] != 0.0 || dut.q2[1] != 0.0
            || dut.q1_reset != 0.0 || dut.q2_reset != 0.0)
            fail("the model's parameters are not the ideal loop's");

        repeat (3) @(posedge clk);
        if (dut.pd_a !== 1'b1 || valid !== 1'b0 || dut.clkc !== 1'b1) fail("reset state is not power-down");
        #5 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        if (dut.pd_a !== 1'b1) fail("pd high does not hold power-down");

        // DC means and slow sines
        foreach (dc_cases[i]) dc_mean(dc_cases[i]);
        sine(0.891 * 127.5, 64.0, 128);
        sine(20.0, 40.0, 48);

        // pd rising in every half of a running frame, each followed by a wake-up
        set_input(-37.3, 0.0, 1.0);
        for (int half = 0; half < 24; half++) begin
            step = $sformatf("pd rising in half %0d", half);
            code_check = TRACK;
            codes(3);
            at_half(half);
            earlier = downs;
            pd = 1'b1;
            #(3.0 * CYCLE + (half % 3) * HALF);
            expect_downs(earlier, 1);
            set_input(-100.0 + 9.0 * half, 0.0, 1.0);
            wake(half % 2);
        end
        codes(3);

        // pd pulses shorter than a frame; one inside a low half meets no rising edge
        step = "8 ns pd pulse between edges";
        earlier = downs;
        at_level(1'b0);
        pd = 1'b1;
        #8 pd = 1'b0;
        codes(3);
        expect_downs(earlier, 0);

        step = "8 ns pd pulse across a rising edge";
        earlier = downs;
        at_level(1'b0);
        #(HALF * 0.75 - 4.0);
        pd = 1'b1;
        #8 pd = 1'b0;
        codes(4);
        expect_downs(earlier, 1);

        step = "1-cycle pd pulse in half 9";
        earlier = downs;
        at_half(9);
        pd = 1'b1;
        #(CYCLE) pd = 1'b0;
        codes(4);
        expect_downs(earlier, 1);

        step = "3-cycle pd pulse in half 20";
        earlier = downs;
        at_half(20);
        pd = 1'b1;
        #(3.0 * CYCLE) pd = 1'b0;
        codes(4);
        expect_downs(earlier, 1);

        step = "11.5-cycle pd pulse in half 4";
        earlier = downs;
        at_half(4);
        pd = 1'b1;
        #(11.5 * CYCLE) pd = 1'b0;
        codes(4);
        expect_downs(earlier, 1);

        step = "pd pulse in the integrator reset";
        power_down();
        wake(1'b1);
        earlier = downs;
        #(5.0 * CYCLE);
        pd = 1'b1;
        #(1.5 * CYCLE) pd = 1'b0;
        codes(3);
        expect_downs(earlier, 1);

        step = "pd pulse in the second frame";
        power_down();
        wake(1'b0);
        earlier = downs;
        #(2.0 * CYCLE + 6.0 * CYCLE + FRAME + 4.0 * CYCLE);
        pd = 1'b1;
        #(2.0 * CYCLE) pd = 1'b0;
        codes(3);
        expect_downs(earlier, 1);

        // rst_n low in a conversion, released with pd low
        step = "rst_n low in half 11";
        earlier = downs;
        at_half(11);
        rst_n = 1'b0;
        #30 rst_n = 1'b1;
        codes(3);
        expect_downs(earlier, 1);

        step = "5 ns rst_n pulse in half 22";
        earlier = downs;
        at_half(22);
        rst_n = 1'b0;
        #5 rst_n = 1'b1;
        codes(3);
        expect_downs(earlier, 1);

        step = "rst_n low in the second frame";
        power_down();
        wake(1'b1);
        earlier = downs;
        #(3.0 * CYCLE + 6.0 * CYCLE + FRAME + 10.0 * CYCLE);
        rst_n = 1'b0;
        #(2.0 * CYCLE) rst_n = 1'b1;
        codes(3);
        expect_downs(earlier, 1);

        step = "rst_n low in power-down";
        at_half(15);
        pd = 1'b1;
        #(2.0 * CYCLE) rst_n = 1'b0;
        #(2.0 * CYCLE) rst_n = 1'b1;
        #(3.0 * CYCLE);
        wake(1'b1);
        codes(3);

        // beyond full scale and the 2 LSB of shaped error: the codes pin at the rail on the input's side
        code_check = PIN;
        for (int sign = 1; sign >= -1; sign -= 2) begin
            step = $sformatf("DC of %0d LSB", 136 * sign);
            power_down();
            set_input(136.0 * sign, 0.0, 1.0);
            wake(sign > 0);
            codes(12);
            step = $sformatf("DC of %0d LSB", 300 * sign);
            set_input(300.0 * sign, 0.0, 1.0);
            codes(12);
        end
        step = "sine of 160 LSB";
        power_down();
        set_input(0.0, 160.0, 48.0 * FRAME);
        wake(1'b0);
        codes(96);
        power_down();

        step = "end";
        if (n_codes == 0) fail("no valid code seen");
        if (codes_tracked == 0) fail("no code checked against its input");
        if (codes_pinned == 0) fail("no code checked beyond full scale");
        if (wakeups == 0) fail("no wake-up seen");
        $display("NOTE %0d frames, %0d wake-ups, %0d valid codes, %0d against the input (at most %0.3f LSB off), %0d beyond full scale",
                 frames_checked, wakeups, n_codes, codes_tracked, worst_code_error, codes_pinned);
        $display("NOTE longest wake-up %0.1f ns", wake_max);
        finish();
    end

    task automatic finish();
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", unknown);
        $finish;
    endtask

    initial begin
        #3ms;
        fail("time-out");
        finish();
    end

endmodule
