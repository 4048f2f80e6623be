// Draws of the model's noise sources, one line a draw and one column a source
`timescale 1ns/1ps

module volcas_noise_tb;

    real vinp = 0.75, vinn = 0.75, vref = 1.5, ibias = 10.0e-6, vdda = 1.8, vddd = 1.8, vss = 0.0;
    logic clk = 1'b0, pd = 1'b1, rst_n = 1'b0;
    logic [7:0] code;
    logic valid;

    // held in power-down with no clock, so the model's own processes never draw
    volcas_model dut (.*);

    int draws = 1000;
    real sigma = 1.0;
    string out = "draws.txt";

    initial begin
        int fd;

        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("sigma=%f", sigma));
        void'($value$plusargs("out=%s", out));
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "volcas_noise_tb: cannot write %s", out);

        // after the model has read its parameters
        #1;
        for (int index = 0; index < draws; index++)
            $fwrite(fd, "%.17g %.17g %.17g %.17g\n", dut.gauss(dut.KTC, sigma), dut.gauss(dut.CMP, sigma),
                    dut.gauss(dut.BF1, sigma), dut.gauss(dut.BF2, sigma));
        $fclose(fd);
        $finish;
    end

endmodule
