// VOLCAS real-number model
//
// The whole converter with the macro's pins. The controller is the product RTL,
// and the analog part is a handful of real-valued differential states at the
// top plates that move on the controller's own control edges: the sampled
// input, the CDAC residue, the comparator, and the two stacked integrators with
// their ping-pong capacitors, per-phase gains, stacking transfer and swap charge.
// Parameters come from block runs at one corner, read from a file of
// "name value" lines (plusarg +model_params, or the PARAMS parameter).

`timescale 1ns/1ps

module volcas_model #(
    parameter string PARAMS = "model_params.txt"
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  real        ibias,
    input  logic       clk,
    input  logic       pd,
    input  logic       rst_n,
    output logic [7:0] code,
    output logic       valid,
    input  real        vdda,
    input  real        vddd,
    input  real        vss
);

    localparam real VREF_NOMINAL = 1.5;

    // controller
    logic        cmp = 1'b0;
    logic        pd_a, smp_top, smp_in, clkc, bias_en, int_en, int_ph, int_rst;
    logic [11:0] up_p, up_n, dn_p, dn_n;

    volcas_ctrl ctrl (
        .clk, .rst_n, .pd, .cmp,
        .pd_a, .smp_top, .smp_in, .up_p, .up_n, .dn_p, .dn_n,
        .clkc, .bias_en, .int_en, .int_ph, .int_rst, .code, .valid
    );

    // parameters from the block runs
    real step_p_s [12], step_p_r [12], step_n_s [12], step_n_r [12];
    real v_os;
    real g1_r, g1_s1, g2_r, g2_s1, g2_s2, c1 [2], c2 [2];
    real t1, t2, beta1, beta2, q1 [2], q2 [2], q1_reset, q2_reset;
    real sigma_ktc, sigma_cmp, sigma_bf1, sigma_bf2;

    // analog states, differential volts at the top plates
    real sampled = 0.0;
    real v1 = 0.0, v2 = 0.0;
    real w1 = 0.0, w2 = 0.0;
    bit written = 1'b0;

    // noise sources, one generator state a source
    typedef enum int {KTC, CMP, BF1, BF2} source_t;
    localparam real PI = 3.14159265358979323846;
    bit noise_on = 1'b1;
    bit seeded = 1'b0;
    logic [63:0] state [4];

    function automatic real dac_level();
        real level = 0.0;
        for (int i = 0; i < 12; i++) begin
            if (up_p[i]) level += step_p_s[i];
            if (dn_p[i]) level -= step_p_r[i];
            if (up_n[i]) level -= step_n_s[i];
            if (dn_n[i]) level += step_n_r[i];
        end
        return level * vref / VREF_NOMINAL;
    endfunction

    function automatic real residue();
        return sampled + dac_level();
    endfunction

    // parameter file
    task automatic load(input string path);
        int fd, fields, index, loaded;
        string name;
        real value;
        byte side, half;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "volcas_model: cannot open the parameter file %s", path);
        loaded = 0;
        while (!$feof(fd)) begin
            fields = $fscanf(fd, " %s %f", name, value);
            if (fields <= 0) break;
            if (fields != 2) $fatal(1, "volcas_model: %s has an unreadable line after %0d parameters", path, loaded);
            loaded++;
            if ($sscanf(name, "step_%c_%c_%d", side, half, index) == 3) begin
                if (index < 0 || index > 11) $fatal(1, "volcas_model: %s names capacitor %0d", path, index);
                if      (side == "p" && half == "s") step_p_s[index] = value;
                else if (side == "p" && half == "r") step_p_r[index] = value;
                else if (side == "n" && half == "s") step_n_s[index] = value;
                else if (side == "n" && half == "r") step_n_r[index] = value;
                else $fatal(1, "volcas_model: %s has the unknown step %s", path, name);
            end else begin
                if      (name == "v_os")      v_os = value;
                else if (name == "g1_r")      g1_r = value;
                else if (name == "g1_s1")     g1_s1 = value;
                else if (name == "g2_r")      g2_r = value;
                else if (name == "g2_s1")     g2_s1 = value;
                else if (name == "g2_s2")     g2_s2 = value;
                else if (name == "c1_ph0")    c1[0] = value;
                else if (name == "c1_ph1")    c1[1] = value;
                else if (name == "c2_ph0")    c2[0] = value;
                else if (name == "c2_ph1")    c2[1] = value;
                else if (name == "t1")        t1 = value;
                else if (name == "t2")        t2 = value;
                else if (name == "beta1")     beta1 = value;
                else if (name == "beta2")     beta2 = value;
                else if (name == "q1_ph0")    q1[0] = value;
                else if (name == "q1_ph1")    q1[1] = value;
                else if (name == "q2_ph0")    q2[0] = value;
                else if (name == "q2_ph1")    q2[1] = value;
                else if (name == "q1_reset")  q1_reset = value;
                else if (name == "q2_reset")  q2_reset = value;
                else if (name == "sigma_ktc") sigma_ktc = value;
                else if (name == "sigma_cmp") sigma_cmp = value;
                else if (name == "sigma_bf1") sigma_bf1 = value;
                else if (name == "sigma_bf2") sigma_bf2 = value;
                // other names are the bench's own record
                else loaded--;
            end
        end
        $fclose(fd);
        if (loaded != 4 * 12 + 24)
            $fatal(1, "volcas_model: %s holds %0d of the %0d model parameters", path, loaded, 4 * 12 + 24);
    endtask

    initial begin
        string path;

        path = PARAMS;
        void'($value$plusargs("model_params=%s", path));
        load(path);
        if ($test$plusargs("model_noise=0")) noise_on = 1'b0;
    end

    // splitmix64, which spreads neighbouring seeds over the whole state
    function automatic logic [63:0] mix(input logic [63:0] x);
        logic [63:0] z;
        z = x + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // Seeded at the first draw, so the order of the initial blocks cannot matter. A zero state
    // would stay zero, and mix gives zero only with the source index 32'h80B583EB.
    function automatic void seed_sources();
        int seed = 1;
        void'($value$plusargs("model_seed=%d", seed));
        for (int source = 0; source < 4; source++)
            state[source] = mix({seed, source});
        seeded = 1'b1;
    endfunction

    // xorshift64*, uniform in (0, 1) from the top 53 bits
    function automatic real uniform(input source_t source);
        logic [63:0] x;
        x = state[source];
        x ^= x >> 12;
        x ^= x << 25;
        x ^= x >> 27;
        state[source] = x;
        x *= 64'h2545F4914F6CDD1D;
        return (real'(x >> 11) + 0.5) / 2.0 ** 53;
    endfunction

    // Box-Muller. The two uniforms are drawn in separate statements, because a simulator
    // may evaluate the operands of one expression in either order.
    function automatic real gauss(input source_t source, input real sigma);
        real u1, u2;
        if (!noise_on || sigma == 0.0) return 0.0;
        if (!seeded) seed_sources();
        u1 = uniform(source);
        u2 = uniform(source);
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // Each side's top plate moves by its own gain from its input, and by the vref
    // halves' share of vref when the bottom plates return to their reset levels.
    function automatic real sample_level();
        real vref_p = 0.0, vref_n = 0.0, vss_p = 0.0, vss_n = 0.0, gain_p, gain_n;
        for (int i = 0; i < 12; i++) begin
            vref_p += step_p_r[i];
            vref_n += step_n_r[i];
            vss_p += step_p_s[i];
            vss_n += step_n_s[i];
        end
        gain_p = (vref_p + vss_p) / VREF_NOMINAL;
        gain_n = (vref_n + vss_n) / VREF_NOMINAL;
        return (vref_p - vref_n) * vref / VREF_NOMINAL - (gain_p * vinp - gain_n * vinn);
    endfunction

    // sample at the top-plate release
    always @(negedge smp_top)
        if (!pd_a) sampled = sample_level() + gauss(KTC, sigma_ktc);

    // The stacked states as the followers and the comparator see them. Each far plate shares
    // charge with its parasitics, so it passes a share beta of the residue on top of its state.
    function automatic real seen1(input real r);
        return v1 + beta1 * r;
    endfunction

    function automatic real seen2(input real r);
        return v2 + beta2 * r;
    endfunction

    // decide at the start of each evaluation; v_os is the input at which the decision turns
    always @(negedge clkc) begin
        real r;
        r = residue();
        cmp = (r + seen1(r) + seen2(r) - v_os + gauss(CMP, sigma_cmp)) > 0.0;
    end

    // write the idle capacitors when the write switches open
    always @(negedge int_en) if (!int_rst && !pd_a) begin
        real r;
        r = residue();
        w1 = g1_r * r + g1_s1 * seen1(r) + c1[int_ph] + gauss(BF1, sigma_bf1);
        w2 = g2_r * r + g2_s1 * seen1(r) + g2_s2 * seen2(r) + c2[int_ph] + gauss(BF2, sigma_bf2);
        written = 1'b1;
    end

    // Swap and mirror: the written pair is stacked in the new phase. A pair that was reset
    // instead had all four plates at vtcm, so it carries no common-mode step into the swap.
    always @(int_ph)
        if (!int_rst && !pd_a) begin
            v1 = written ? t1 * w1 + q1[int_ph] : q1_reset;
            v2 = written ? t2 * w2 + q2[int_ph] : q2_reset;
        end

    // reset and power-down put every plate at vtcm
    always @(posedge int_rst or posedge pd_a) begin
        v1 = 0.0;
        v2 = 0.0;
        w1 = 0.0;
        w2 = 0.0;
        written = 1'b0;
    end

    // operating range, checked at each wake-up
    always @(negedge pd_a)
        if (vdda < 1.71 || vdda > 1.89 || vddd < 1.71 || vddd > 1.89 || vss != 0.0
            || vref < 1.45 || vref > 1.55 || ibias < 9.0e-6 || ibias > 11.0e-6)
            $warning("volcas_model: vdda %.3f V, vddd %.3f V, vref %.3f V or ibias %.2f uA is outside the range the parameters hold for",
                     vdda, vddd, vref, ibias * 1.0e6);

endmodule
