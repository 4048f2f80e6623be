// VOLCAS model bench: clock, wake-up and input as in the transistor benches, codes to a file
`timescale 1ns/1fs

module volcas_model_tb;

    localparam real HALF = 1.0e3 / 48.0;
    localparam real FRAME = 24.0 * HALF;
    localparam real VCM = 0.75;

    real vinp = VCM, vinn = VCM;
    real vref = 1.5, ibias = 10.0e-6, vdda = 1.8, vddd = 1.8, vss = 0.0;
    logic clk = 1'b0, pd = 1'b1, rst_n = 1'b0;
    logic [7:0] code;
    logic valid;

    volcas_model dut (.*);

    // input: vdiff plus a tone of `bin` periods in `points` codes
    real vdiff = 0.0, amplitude = 0.0, bin = 0.0, points = 4096.0, t_pd = 30.0;
    int codes = 16;
    string out = "codes.txt";

    function automatic void drive(input real at);
        real wave;
        wave = vdiff + amplitude * $sin(2.0 * 3.14159265358979 * bin / (points * FRAME) * at);
        vinp = VCM + wave / 2.0;
        vinn = VCM - wave / 2.0;
    endfunction

    initial begin
        void'($value$plusargs("vdiff=%f", vdiff));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bin=%f", bin));
        void'($value$plusargs("points=%f", points));
        void'($value$plusargs("t_pd_ns=%f", t_pd));
        void'($value$plusargs("codes=%d", codes));
        void'($value$plusargs("out=%s", out));
        void'($value$plusargs("vdd=%f", vdda));
        vddd = vdda;
    end

    // Clock edges where the transistor benches cross half swing. The input moves SETTLE after
    // each edge to its value at the next one: the model samples on the fall of smp_top, which
    // the controller updates in the clock edge's own time step, so an input changed at the edge
    // would be read half a cycle late.
    localparam real FIRST_EDGE = 0.6;
    localparam real SETTLE = HALF / 4.0;

    initial begin
        drive(FIRST_EDGE);
        for (int edge_index = 0; ; edge_index++) begin
            #(FIRST_EDGE + edge_index * HALF - $realtime);
            clk = ~clk;
            #(SETTLE);
            drive(FIRST_EDGE + (edge_index + 1) * HALF);
        end
    end

    initial begin
        #20.5 rst_n = 1'b1;
    end

    initial begin
        #(t_pd + 0.5) pd = 1'b0;
    end

    // Each sample with the time of its edge, read before the first decision
    string samples = "";

    initial
        if ($value$plusargs("samples=%s", samples)) begin
            int fd;
            real at;
            fd = $fopen(samples, "w");
            if (fd == 0) $fatal(1, "volcas_model_tb: cannot write %s", samples);
            forever begin
                @(negedge dut.smp_top);
                at = $realtime;
                #(1.5 * HALF);
                if (!dut.pd_a) begin
                    $fwrite(fd, "%.6f %.12f\n", at, dut.sampled);
                    $fflush(fd);
                end
            end
        end

    // codes, read a quarter frame after each load as the transistor benches do
    initial begin
        int fd;
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "volcas_model_tb: cannot write %s", out);
        @(posedge valid);
        $display("wakeup_ns = %.2f", $realtime - t_pd - 0.5);
        #(FRAME / 2.0);
        $fwrite(fd, "codes:");
        for (int index = 0; index < codes; index++) begin
            if (!valid) $fatal(1, "volcas_model_tb: valid is low at code %0d", index);
            $fwrite(fd, " %0d", code);
            #(FRAME);
        end
        $fwrite(fd, "\n");
        $fclose(fd);
        $finish;
    end

endmodule
