// Controller testbench: frame sequence, clkc and valid rules, SAR codes, element rotation, power-down
`timescale 1ns/1ps

module volcas_ctrl_tb;

    localparam real HALF = 1000.0 / 48.0;

    logic clk = 1'b0, rst_n = 1'b1, pd = 1'b1, cmp = 1'b0;
    logic pd_a, smp_top, smp_in, clkc, bias_en, int_en, int_ph, int_rst, valid;
    logic [11:0] up_p, up_n, dn_p, dn_n;
    logic [7:0] code;

    volcas_ctrl dut (.*);

    always #(HALF) clk = ~clk;

    int failures = 0;
    int unknown = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // unknown outputs, from the first reset on
    wire [58:0] outputs = {pd_a, smp_top, smp_in, clkc, bias_en, int_en, int_ph, int_rst,
                           valid, up_p, up_n, dn_p, dn_n[11:1]};

    initial #2 rst_n = 1'b0;

    initial begin
        #3;
        forever begin
            if ($isunknown(outputs) || $isunknown(dn_n[0]) || $isunknown(code)) unknown++;
            #(HALF);
        end
    end

    real codes_in[6] = '{0.3, -0.7, 57.5, -100.2, 127.6, -128.0};

    // behavioural comparator against a DC input in LSB
    real vin_lsb = 0.0;

    function automatic real dac_lsb();
        real sum = 0.0;
        for (int i = 5; i < 12; i++)
            sum += 16.0 * (real'(up_p[i]) - real'(dn_p[i]));
        for (int i = 1; i < 5; i++)
            sum += (1 << (i - 1)) * (real'(up_p[i]) - real'(dn_p[i]));
        sum += 0.5 * (real'(up_p[0]) - real'(dn_p[0]));
        return sum;
    endfunction

    always @(negedge clkc) cmp <= (dac_lsb() - vin_lsb > 0.0);

    realtime pd_moved = 0;
    always @(pd) pd_moved = $realtime;

    // half-cycle count, h0 being the rising edge before smp_top rises
    int half = -1;
    int frame = 0;
    logic ph_at_h1;
    logic full_scale = 1'b0;
    logic held = 1'b0;
    logic [1:0] last_rail = 2'b00;
    logic [7:0] code_before;

    // element pointer as the rotation should leave it, and the elements raised in this frame
    int pointer = 0;
    int raised = 0;

    function automatic logic [6:0] from_pointer(input int count, input int start);
        logic [6:0] elements = '0;
        for (int k = 0; k < count; k++) elements[(start + k) % 7] = 1'b1;
        return elements;
    endfunction

    always @(clk) begin
        #(HALF / 2);
        if (pd_a !== 1'b0 || int_rst !== 1'b0) begin
            half = -1;
            frame = 0;
            pointer = 0;
            full_scale = 1'b0;
            held = 1'b0;
            last_rail = 2'b00;
        end else if (half < 0 && smp_top === 1'b1) begin
            half = 1;
        end
        if (half >= 0) begin
            if (half == 1) frame++;
            check_half(half);
            half = (half == 23) ? 0 : half + 1;
        end
    end

    task automatic check_half(input int h);
        int decisions;
        if (smp_top !== (h == 1 || h == 2)) fail($sformatf("smp_top=%b in h%0d", smp_top, h));
        if (smp_in !== (h >= 1 && h <= 3)) fail($sformatf("smp_in=%b in h%0d", smp_in, h));
        if (clkc !== !(h % 2 == 1 && h >= 5 && h <= 19)) fail($sformatf("clkc=%b in h%0d", clkc, h));
        if (bias_en !== (h >= 19)) fail($sformatf("bias_en=%b in h%0d", bias_en, h));
        // a full-scale code at the same rail as the last one skips its frame's write and the next swap
        if (h == 21) begin
            full_scale = (up_p == 12'hfff && last_rail == 2'b10) || (dn_p == 12'hfff && last_rail == 2'b01);
            last_rail = {up_p == 12'hfff, dn_p == 12'hfff};
        end
        if (int_en !== (h >= 21 && !full_scale)) fail($sformatf("int_en=%b in h%0d", int_en, h));
        if (int_rst !== 1'b0) fail($sformatf("int_rst in h%0d", h));
        if (h == 1) ph_at_h1 = int_ph;
        if (h == 2 && !held && int_ph === ph_at_h1) fail("int_ph did not toggle at h2");
        if (h == 2 && held && int_ph !== ph_at_h1) fail("int_ph toggled after a full-scale code");
        if (h == 23) held = full_scale;
        if (h != 22 && frame > 1 && code !== code_before) fail($sformatf("code moved in h%0d", h));
        code_before = code;
        if (h == 23 && frame >= 3 && code !== expected_code())
            fail($sformatf("code %0d for input %f LSB, expected %0d", code, vin_lsb, expected_code()));
        decisions = (h < 6 && h >= 2) ? 0 : (h >= 6 && h <= 21) ? (h - 4) / 2 : -1;
        if (decisions >= 0) begin
            if ($countones(up_p | dn_p) !== moved(decisions))
                fail($sformatf("%0d capacitors moved after %0d decisions in h%0d (up_p %b dn_p %b)",
                               $countones(up_p | dn_p), decisions, h, up_p, dn_p));
            if ((up_p & dn_p) !== 12'd0) fail("up and dn both set");
            if (up_n !== {dn_p[11:1], 1'b0} || dn_n !== {up_p[11:1], 1'b0}) fail("n side is not the mirror of p");
        end

        // raised elements run on from the pointer, and the rest are lowered
        if (h == 21) begin
            raised = $countones(up_p[11:5]);
            if (up_p[11:5] !== from_pointer(raised, pointer) || dn_p[11:5] !== ~from_pointer(raised, pointer))
                fail($sformatf("elements up %b dn %b for %0d raised from pointer %0d", up_p[11:5], dn_p[11:5], raised, pointer));
            pointer = (pointer + raised) % 7;
        end
        if (h == 23 && frame > 1 && code[7:5] !== raised)
            fail($sformatf("code %0d does not match %0d raised elements", code, raised));
        if (valid === 1'b1 && (frame < 3 || (frame == 3 && h < 22 && h >= 1))) fail($sformatf("valid in frame %0d h%0d", frame, h));
        if (frame >= 4 && $realtime - pd_moved > 6 * HALF && valid !== 1'b1) fail($sformatf("valid low in frame %0d h%0d", frame, h));
    endtask

    function automatic int moved(input int decisions);
        return decisions == 0 ? 0 : decisions == 1 ? 4 : decisions == 2 ? 6 : decisions + 4;
    endfunction

    function automatic int expected_code();
        int c = $floor(vin_lsb + 128.0);
        return c < 0 ? 0 : c > 255 ? 255 : c;
    endfunction

    // wake-up time: pd falling to valid rising
    realtime pd_fall, wake_ns;

    task automatic wake_and_check(input real lsb);
        vin_lsb = lsb;
        frame = 0;
        half = -1;
        @(posedge clk);
        #(7.3);
        pd = 1'b0;
        pd_fall = $realtime;
        @(posedge valid);
        wake_ns = $realtime - pd_fall;
        if (wake_ns > 2000.0) fail($sformatf("wake-up took %0f ns", wake_ns));
        repeat (2 * 12) @(posedge clk);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        if (pd_a !== 1'b1 || valid !== 1'b0 || clkc !== 1'b1) fail("reset state is not power-down");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        if (pd_a !== 1'b1) fail("pd high does not hold power-down");

        // codes across the range
        foreach (codes_in[i]) begin
            wake_and_check(codes_in[i]);
            $display("input %8.3f LSB: code %0d, wake-up %0.1f ns", codes_in[i], code, wake_ns);
            pd = 1'b1;
            #1;
            if (valid !== 1'b0) fail("pd rising did not drop valid at once");
            repeat (4) @(posedge clk);
            if (pd_a !== 1'b1) fail("pd did not reach power-down");
            if (int_en || bias_en || smp_in || clkc !== 1'b1) fail("power-down outputs not idle");
        end

        // pd pulse shorter than a frame, mid-frame
        wake_and_check(10.25);
        repeat (5) @(posedge clk);
        #3 pd = 1'b1;
        repeat (2) @(posedge clk);
        #3 pd = 1'b0;
        pd_fall = $realtime;
        @(posedge valid);
        if ($realtime - pd_fall < 1500.0) fail("valid came back without a full wake-up");
        repeat (24) @(posedge clk);

        // rst_n low mid-frame forces power-down
        #5 rst_n = 1'b0;
        #1;
        if (pd_a !== 1'b1 || valid !== 1'b0) fail("rst_n low did not force power-down");
        #50 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        if (pd_a !== 1'b0) fail("no wake-up after rst_n released with pd low");

        $display("check_failures = %0d", failures);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end


    initial begin
        #1ms;
        fail("time-out");
        $display("check_failures = %0d", failures);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
